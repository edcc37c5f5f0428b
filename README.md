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
stands in `signoff/pending` with its reason. The runs are named below the table.

| row | limit | figure (tt / slow / fast where judged) | source | run |
|---|---|---|---|---|
| `band_low` | ≤ 600 MHz | 309.9 / 286.4 / 343.1 MHz (band 0 at −0.4 V) | schematic | E |
| `band_high` | ≥ 800 MHz | 1828.2 / 1460.7 / 2316.8 MHz (band 7 at +0.4 V) | schematic | E |
| `band_overlap` | ≥ 10 % | 79.0 / 78.2 / 80.5 % | schematic | E |
| `ring_drift` (project) | ≤ 0.4 V | 0.055 / 0.155 / 0.177 V | schematic | E |
| `ring_start` (project) | 1 | 1 / 1 / 1 (every band, from EN, no `.ic`) | schematic | E |
| `loop_bandwidth` | 3 to 8 MHz | 4.72–6.18 / 3.97–5.16 / 5.55–6.62 MHz (each ratio on its band, bands 0 and 7) | model on the schematic | E |
| `phase_margin` | ≥ 50° | 56.8–57.9 / 55.8–57.4 / 57.7–57.8° | model on the schematic | E |
| `lock_time` | ≤ 5 µs | 2.43–2.65 / 2.47–2.71 / 2.62–2.75 µs (÷6, ÷7, ÷8, the logic's own sequence) | model and RTL | E |
| `random_jitter` (estimate) | ≤ 8 ps rms, slow | 48.2 ps: **missed** (pending) | model on the schematic | E |
| `static_phase_error` | ±40 ps, 3σ of 12 | −18.9..18.1 / −29.7..21.5 / −12.8..14.2 ps | schematic | E |
| `quadrature` | ±12 ps, 3σ of 12 | −21.1..23.4 / −16.3..20.1 / −27.9..21.0 ps: **missed** (pending) | schematic | E |
| `duty_cycle` | 47 to 53 %, 3σ of 12 | 48.4..50.8 / 50.4..51.7 / 47.8..49.0 % | schematic | E |
| `lock_typical` | 1 at tt | 1 | schematic | E |
| `lock_every_corner` | 1 | 1 / 1 / 1 | schematic | E |
| `model_agreement` | ≤ 20 % | 4.74 / 6.59 / 4.81 % of the 1 ns step | schematic and model | E |
| `power` | ≤ 12 mW at tt | 6.77 mW (analog macro at 800 MHz; 5.74 / 8.72 mW at slow / fast) | schematic | E |
| `reference_jitter` | ≤ 18 ps at slow | 1.30 ps p-p (schematic; judged again after extraction, `ring_layout`) | schematic | E |
| `lock_perr_step`, `lock_perr_settled` (project) | 1, 0 | 1, 0 at every corner | schematic | E |
| `pump_headroom`, `pump_min_pulse`, `pump_symmetry`, `handover_mv` | ≥ 2, ≤ 150 ps, ≤ 2 %, ≤ 10 mV | tt 2.92 / 125 / 0.25 / 0; slow 3.86 / 125 / 0.13 / 0; fast 2.45 / 125 / 0.56 / 0 | schematic | E |
| `logic_bench`, `logic_reset` | 0, 0 | failures 0, x_outputs 0 (30 cases) | RTL | E |
| `flow_setup`, `flow_hold`, `flow_routing` | ≥ 0, ≥ 0, 0 | not built (pending) | | |

Run **E** is the clean-clone `.ci/run` of commit f7e8016 (`git clone` of the repository into
/tmp, an empty HOME; `make`, `make test` with 242 passed, then `signoff run -j 4 signoff/pll.toml`),
2026-12-23 00:28 to 01:45 on 8 cores: **SIGNOFF OPEN** (exit 0), every failing item on
`signoff/pending` (random jitter, quadrature, the three flow rows), **77.3 minutes wall and 311
CPU-minutes** (309.3 user, 1.8 system). Its CPU, read from each deck's start and end, was ring 98,
lock 67, phases 60, pfdcp 43, model 35 and cpfilter 6 core-minutes over the three corners: still
far over the 180 core-minutes that would let CI finish in 120 minutes on 2 cores (not met; the
attempts are in docs/failures.md, whole sign-off). Every figure of the table is from run E; the
benches are deterministic (fixed netlists and seeds), and the `signoff sim` runs of the same code
before it (2026-12-22 22:59 to 00:24) gave the same ring and phases figures. The earlier
clean-clone run of 775d615 (2026-12-22, 93.0 minutes wall, 371 CPU-minutes) ended SIGNOFF FAIL on
`duty_cycle`, whose start biased the buffers' inputs; that start is gone.

The lock transient at tt with the model's response over it (lock bench, development run of
2026-12-22 16:27 on the committed cells):

![Lock at tt](docs/img/lock_tt.png)

The tuning curves at tt, slow and fast (ring bench, `signoff sim` runs of 2026-12-22 16:07 to 17:20,
the same netlists; the ring bench of commit 775d615, before its point runs moved to 22 ps steps,
which moved its frequencies by up to 0.3 %):

![Tuning curves](docs/img/tuning.png)

Phase noise by source at slow, an estimate of the model (model bench development run of 2026-12-22
16:36 on the committed cells):

![Phase noise by source at slow](docs/img/phase_noise_slow.png)


## Running it

The project needs the tools of this machine: ngspice 45, xschem, Icarus Verilog, GNU make, the
SKY130 kit under `$PDK_ROOT` (`/opt/pdk`), Python 3.11 with pip, and `signoff`, the sign-off
command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`, with its reason.

Set up, build the netlists and run the lock at the typical corner (the lock bench at tt took about
25 minutes wall in run E, with other benches running beside it):

    python3 -m pip install numpy scipy control matplotlib pytest cocotb && make lock

Run the tests (the benches' measurement code, the model, the plant, the netlist rules, the logic's
lock-time runner):

    make test

Other targets: `make bench BENCH=phases CORNER=slow SAMPLES=12` runs one bench at one corner
through signoff; `make logic` runs the logic's self-checking bench; `make draw` rewrites the
schematics drawn by script (`cells/draw/`); `make lock-plot`, `make noise-plot` and `make
tuning-plot` redraw the plots from the last runs. CI (`.ci/run`) installs what it uses, builds
everything, runs `make test` and then `signoff run -j 4` (fewer jobs on a smaller machine) on every
configuration in `signoff/`.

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
