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

## Results

Every row of the specification and of the project, with its limit. All figures come from the
transistor schematics (junction areas, estimated wire loads) or from the model measured on them;
nothing is extracted yet. Random jitter is a model estimate. A row that is missed or not built
stands in `signoff/pending` with its reason; the last whole run ended SIGNOFF FAIL (run A below), so this commit is not signed off.

| row | limit | figure | source | run |
|---|---|---|---|---|
| `band_low`, `band_high`, `band_overlap` | ≤ 600 MHz, ≥ 800 MHz, ≥ 10 % | fast 347.5 / 2305 MHz / 80.1 %; tt and slow gave no value in run A (the bench stopped: "band 3 was not measured but may be nearer 800 MHz") | schematic | A (fast) |
| `ring_drift`, `ring_start` (project) | ≤ 0.4 V, 1 | fast 0.179 V, 1; tt and slow no value in run A | schematic | A (fast) |
| `loop_bandwidth`, `phase_margin`, `lock_time` | 3–8 MHz, ≥ 50°, ≤ 5 µs | no value in run A (model bench over its 30 minutes on a loaded machine) | model | A |
| `random_jitter` (estimate) | ≤ 8 ps rms, slow | no value in run A; 61 ps in an earlier model bench run (missed) | model | A |
| `lock_typical`, `lock_every_corner`, `model_agreement`, `power`, `reference_jitter`, `lock_perr_*` | see `signoff/pll.limits.toml` | fast: locked 1, model_err 5.07 %, PERR 1 / 0, dj 1.52 ps; tt and slow over the 40-minute limit in run A | schematic, model | A (fast) |
| `static_phase_error` | ±40 ps, 3σ of 12 | spe_ps tt −11.3..12.3, slow −19.0..13.9, fast −7.2..9.4 ps (min..max of 12) | schematic | A |
| `pump_headroom`, `pump_min_pulse`, `pump_symmetry`, `handover_mv` | ≥ 2, ≤ 150 ps, ≤ 2 %, ≤ 10 mV | tt 2.92 / 125 / 0.25 / 0; slow 3.86 / 125 / 0.13 / 0; fast 2.45 / 125 / 0.56 / 0 | schematic | A |
| `quadrature`, `duty_cycle` | ±12 ps, 47–53 %, 3σ of 12 | no value in run A: the phases bench found too few edges on the CML ring in every sample; the CML ring's own spacing is about 6 ps rms (development run), so quadrature is missed | schematic | A |
| `logic_bench`, `logic_reset` | 0, 0 | failures 0, x_outputs 0 (`python3 tb/run_logic.py`, after the `no_band_low` case fix) | RTL | own run |
| `flow_setup`, `flow_hold`, `flow_routing` | ≥ 0, ≥ 0, 0 | not built | | |

Runs: **A** is `signoff run signoff/pll.toml` on the working tree of commit 0ce1492, 2026-12-22 09:41 to 11:01, while other
runs loaded the machine (load about 13 on 8 cores): 79.8 minutes wall, 207.5 CPU-minutes, over the
180 core-minute budget. It ended SIGNOFF FAIL: the lock and model benches passed their time-outs and
the ring bench stopped at tt and slow. No clean-clone `.ci/run` was made of this commit. Where a cell says "run B", the figure comes from an earlier `signoff sim
signoff/pll.toml BENCH --corner C` run of the same bench on the same cells during the work (named in
`docs/failures.md`), because run A had not printed it when this table was written.

![Lock at tt](docs/img/lock_tt.png)

The tuning curves at tt, slow and fast (ring bench runs of 04:21 to 04:35 on the CML ring):

![Tuning curves](docs/img/tuning.png)

Phase noise by source at slow, an estimate of the model (model bench run of 04:05 on the CML ring):

![Phase noise by source at slow](docs/img/phase_noise_slow.png)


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
