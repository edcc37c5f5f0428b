# zinjectdramclock

A four-phase clock-multiplier PLL on SKY130 at 1.8 V, for the clock and strobe of a DRAM interface
PHY. A 100 MHz reference is multiplied by 6, 7 or 8 to give 600, 700 or 800 MHz on four outputs
spaced by a quarter cycle (CLK0, CLK90, CLK180, CLK270), from −40 to 105 °C and 1.71 to 1.89 V.
Its loop filter is active and fully differential: a differential charge pump drives a two-stage
Miller op-amp whose virtual ground holds both pump outputs at one voltage, with R3, C2 and C1 in
each feedback path. The pump current is mirrored from one unit of the ring's band current, and the
V-to-I gain grows with the units switched on, so the loop gain K = 2·α·fref·R3/Rdeg does not depend
on the band, the ratio or the process. Control logic in SystemVerilog starts it from reset: bias,
binary band search against REF, hand-over, lock detect, loss-of-lock, REF watchdog and an APB3
register block. A Python phase-domain model, measured from the transistors at each corner, gives
the loop rows and the random-jitter estimate.

```
 REF 100 MHz ──► PFD ──UP/UPB, DN/DNB──► CP ──INP/INN──► OPAMP + LFRC ──VCP/VCN──► VCO
                 ▲  matched receivers,   fully diff.,    R3 + C2, C1 each side    │ V-to-I, 3-bit band units,
                 │  reset delay, PERR    own CM loop     (virtual ground)         │ 4-stage diff. ring
                 │                        ▲ IREP (Icp = α·Iunit) ◄────────────────┤
                 └──── FB ◄── DIV /6/7/8 (TSPC) ◄── PHBUF (stage 2) ◄─────────────┤ 8 phases
                                                    PHBUF x8 (OE, duty trim) ◄────┘ ──► CLK0/90/180/270
 BIAS: beta multiplier with start-up, filtered ring line with FAST bypass, VCM = VDD/2
 CTRL (rtl/): sequencer, Gray FB counter, lock/LOL detector, REF watchdog, APB3 registers ──► EN FAST
              LOOPEN PFDEN B[2:0] R6/R7/R8 D[3:0] OE LOCK;  ◄── FB PERR
```

@RESULTS

## Running it

The project needs the tools of this machine: ngspice 45, xschem, Icarus Verilog, GNU make, the
SKY130 kit under `$PDK_ROOT` (`/opt/pdk`), Python 3.11 with pip, and `signoff`, the sign-off
command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`, with its reason.

Set up, build the netlists and run the lock at the typical corner (about ten minutes on 2 cores):

    python3 -m pip install numpy scipy control matplotlib pytest cocotb && make lock

Run the tests (the benches' measurement code, the model, the plant, the netlist rules, the logic's
lock-time runner):

    make test

Other targets: `make bench BENCH=phases CORNER=slow SAMPLES=12` runs one bench at one corner
through signoff; `make logic` runs the logic's self-checking bench; `make draw` rewrites the
schematics drawn by script (`cells/draw/`); `make lock-plot`, `make noise-plot` and `make
tuning-plot` redraw the plots from the last runs. CI (`.ci/run`) installs what it uses, builds
everything, runs `make test` and then `signoff run` on every configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells, xschem: bias, pfd, cp, opamp, lfrc, vco, phbuf, div; `cells/draw/` holds the scripts that write vco, bias and div |
| `spice/` | levels above: `cpfilter`, `pll_analog`, `pll` |
| `benches/` | the block benches (`ring.py`, `cpfilter.py`, `pfdcp.py`, `phases.py`), the one loop script `loop.py` (modes `model` and `lock`), the shared module `ngbench.py`, plot scripts, block development decks `dev_*.spice` |
| `model/` | the phase-domain model: `loop.py` (Z(s), K, H(s)), `noise.py`, `plant.py` (event-driven loop for the logic bench), `params.py`, `corners/*.json` (written by the model bench) |
| `rtl/` | control logic, SystemVerilog, one module a file; `rtl/README.md` has ports, registers, states, sequence |
| `tb/` | the logic's self-checking bench (cocotb on Icarus, closed around `model/plant.py`) and the lock-time runner |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `vco.limits.toml`, and `pending` |
| `tests/` | pytest; `cases/` holds test inputs with the scripts that write them |
| `docs/` | `datasheet.md`, `review.md` (every review finding with its test and status), `failures.md`, plots |

The plan's review findings and their status are in `docs/review.md`; each design failure met on the
way, with its cause and fix and every attempt at a missed row, is in `docs/failures.md`.
