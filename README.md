# zinjectdramclock

A four-phase clock-multiplier PLL on SKY130 at 1.8 V, for the clock and strobe of a DRAM interface
PHY. A 100 MHz reference is multiplied by 6, 7 or 8 to give 600, 700 or 800 MHz on four outputs
spaced by a quarter cycle (CLK0, CLK90, CLK180, CLK270), from −40 to 105 °C and 1.71 to 1.89 V.
Its loop filter is active and fully differential: a differential charge pump drives a two-stage
Miller op-amp whose virtual ground holds both pump outputs at one voltage, with R3, C2 and C1 in
each feedback path; the pump's own common-mode loop and an always-on common-mode hold keep that
virtual ground at VCM, also between the pulses in lock. The pump current is mirrored from one unit of the ring's band current, and the
V-to-I gain grows with the units switched on, so the loop gain K = 2·α·fref·R3/Rdeg does not depend
on the band, the ratio or the process; near lock the PFD and pump move 1.10 to 1.12 times the
pump's DC current, and the model takes that gain. Control logic in SystemVerilog starts it from reset: bias,
binary band search against REF, hand-over, lock detect, loss-of-lock, REF watchdog and an APB3
register block. A Python phase-domain model, measured from the transistors at each corner, gives
the loop rows and the random-jitter estimate.

```
 REF 100 MHz ──► PFD ──UP/UPB, DN/DNB──► CP ──INP/INN──► OPAMP + LFRC ──VCP/VCN──► VCO
                 ▲  matched receivers,   fully diff.,    R3 + C2, C1 each side    │ V-to-I, 3-bit band units,
                 │  reset delay, PERR    own CM loop,    (virtual ground)         │ 4-stage diff. ring
                 │                       CM hold                                  │
                 │                        ▲ IREP (Icp = α·Iunit) ◄────────────────┤
                 └──── FB ◄── DIV /6/7/8 (TSPC), FB buffer ◄── PHBUF (stage 2) ◄──┤ 8 phases
                              FBL (logic branch) ──► CTRL                         │
                                                    PHBUF x8 (OE, duty trim) ◄────┘ ──► CLK0/90/180/270
 BIAS: beta multiplier with start-up, filtered ring line with FAST bypass, VCM = VDD/2
 CTRL (rtl/): sequencer, Gray FB counter, lock/LOL detector, REF watchdog, APB3 registers ──► EN FAST
              LOOPEN PFDEN B[2:0] R6/R7/R8 D[3:0] OE LOCK;  ◄── FBL PERR
```

## Results

Every row of the specification and of the project, with its limit. All figures come from the
transistor schematics (junction areas, estimated wire loads) or from the model measured on them;
nothing is extracted yet. Random jitter is a model estimate. A row that is missed or not built
stands in `signoff/pending` with its reason. The figure column is run K, the clean-clone run of
what is submitted. The column before it is run J, the clean-clone run before the PFD's reset was
changed and the model took the pump's gain near lock, so that each row's move is shown ("the
same" where run K gave run J's figure). The runs are named below the table.

| row | limit | figure, run K (tt / slow / fast where judged) | run J, before | source |
|---|---|---|---|---|
| `band_low` | ≤ 600 MHz | 309.8 / 284.5 / 343.0 MHz (band 0 at −0.4 V) | the same | schematic |
| `band_high` | ≥ 800 MHz | 1793.3 / 1429.3 / 2288.0 MHz (band 7 at +0.4 V) | the same | schematic |
| `band_overlap` | ≥ 10 % | 78.93 / 77.47 / 80.49 % | the same | schematic |
| `ring_drift` (project) | ≤ 0.4 V | 0.055 / 0.163 / 0.178 V | the same | schematic |
| `ring_start` (project) | 1 | 1 / 1 / 1 (every band, from EN, no `.ic`) | the same | schematic |
| `loop_bandwidth` | 3 to 8 MHz | 5.22–6.80 / 4.46–5.75 / 6.10–7.30 MHz (each ratio on its band, bands 0 and 7; the pump's gain near lock) | 4.71–6.14 / 3.97–5.15 / 5.54–6.61 (on the pump's DC current) | model on the schematic |
| `phase_margin` | ≥ 50° | 56.2–57.7 / 54.9–57.0 / 57.5–57.9° | 56.8–57.9 / 55.9–57.4 / 57.8–57.8 | model on the schematic |
| `lock_time` | ≤ 5 µs | 2.42–2.68 / 2.48–2.85 / 2.66–2.73 µs (÷6, ÷7, ÷8, the logic's own sequence) | 2.43–2.68 / 2.49–2.84 / 2.65–2.71 | model and RTL |
| `random_jitter` (estimate) | ≤ 8 ps rms, slow | 46.75 ps: **missed** (pending) | 49.65 | model on the schematic |
| `static_phase_error` | ±40 ps, 3σ of 12 | −18.6..17.4 / −24.2..20.4 / −18.3..16.3 ps | −20.2..16.3 / −29.5..24.4 / −16.5..10.8 | schematic |
| `quadrature` | ±12 ps, 3σ of 12 | −21.1..23.5 / −16.1..20.6 / −27.4..23.2 ps: **missed** (pending) | the same | schematic |
| `duty_cycle` | 47 to 53 %, 3σ of 12 | 48.4..50.8 / 50.4..51.7 / 47.8..49.0 % | the same | schematic |
| `lock_typical` | 1 at tt | 1 (from the hand-over) | the same | schematic |
| `lock_every_corner` | 1 | 1 / 1 / 1 (from the hand-over) | the same | schematic |
| `model_agreement` | ≤ 20 % | 7.19 / 13.65 / 7.80 % of the largest excursion | 4.70 / 5.32 / 6.47 | schematic and model |
| `power` | ≤ 12 mW at tt | 6.83 mW (analog macro at 800 MHz; 5.80 / 8.79 mW at slow / fast) | 6.79 (5.76 / 8.75) | schematic |
| `reference_jitter` | ≤ 18 ps at slow | 0.31 ps p-p (schematic; judged again after extraction, `ring_layout`) | 1.01 | schematic |
| `lock_perr_step`, `lock_perr_settled` (project) | 1, 0 | 1, 0 at every corner | the same | schematic |
| `pump_headroom`, `pump_min_pulse`, `pump_symmetry`, `handover_mv` | ≥ 2, ≤ 150 ps, ≤ 2 %, ≤ 10 mV | tt 2.98 / 125 / 0.30 / 0; slow 3.97 / 125 / 0.11 / 0; fast 3.48 / 125 / 0.64 / 0 (Icp for the vco's IREP at Vd = +0.4 V) | the same | schematic |
| `ground_cm_rest` (project) | ±50 mV | −2.1 / −1.7 / −3.0 mV (virtual grounds' common mode at rest in lock, from VCM) | −12.4 / −12.8 / −13.2 | schematic |
| `ground_cm_gain` (project) | 0.9 to 1.1 | 0.999 / 1.000 / 0.998 (gain against phase error there, over the gain at VCM) | 0.996 / 0.994 / 0.996 | schematic |
| `pump_gain_lock` (project) | 0.8 to 1.2 | 1.105 / 1.118 / 1.102 (PFD and pump near lock over the pump's DC current, model bench) | not built (run J's circuit read 1.68 at tt and 1.64 at fast, `signoff sim` of commit 44dff4c) | model on the schematic |
| `logic_bench`, `logic_reset` | 0, 0 | failures 0, x_outputs 0 (45 cases) | the same | RTL |
| `ring_start_settled` (project) | ≤ 0.5 %, slow | 1.18 % (band 0 at FAST's fall, 105 °C; band 4 over the first count 0.32 %): **missed** (pending) | the same | schematic |
| `divider_top` (project) | 0, fast | 0 errors at 3355.7 MHz (1.1 × 0.6/0.45 × band 7's top) | the same | schematic |
| `loop_bandwidth_vd_ends` (project) | 3 to 8 MHz | 3.58–10.44 / 2.79–8.80 / 4.61–11.19 MHz at Vd = ±0.4 V: **missed** (pending) | 3.26–9.59 / 2.51–8.05 / 4.21–10.20 | model on the schematic |
| `phase_margin_vd_ends` (project) | ≥ 50° | 50.0–57.8 / 47.3–57.7 / 53.9–57.4°: **missed** at slow (pending) | 51.6–57.3 / 49.2–57.1 / 55.0–56.8 | model on the schematic |
| `flow_setup`, `flow_hold`, `flow_routing` | ≥ 0, ≥ 0, 0 | not built (pending) | not built | |

Run **K** is the clean-clone `.ci/run` of commit b59f3aa (`git clone` into /tmp, an empty HOME;
`make`, `make test` with 406 passed, then `signoff run -j 4 signoff/pll.toml`), 2026-12-24 16:42 to 17:51
on 8 cores with nothing else running beside it but short scripts: **SIGNOFF OPEN**, 27 of 35 items passed, every
failing item on `signoff/pending`, `.ci/run` exit 0. It took **69.1 minutes wall and 270.1
CPU-minutes** (268.2 user, 1.9 system), **over the 180 core-minutes** that keep CI inside 120 minutes on 2 cores, by 90.1. Its
ngspice CPU in the lock bench was 78.2 minutes (23.7 / 23.5 / 31.0 at tt / slow / fast) and in
the model bench 45.5. The benches whose decks this commit left alone or nearly so ran slower
than in run J: vground about 12 minutes against 9.9, pfdcp about 20 against 17.5, cpfilter 7 to 8
wall-minutes a corner; the machines of the two runs were not compared (`docs/failures.md`, whole
sign-off).

Run **J** is the clean-clone `.ci/run` of commit c900ce5 (`git clone` into /tmp, an empty HOME;
`make`, `make test` with 404 passed, then `signoff run -j 4 signoff/pll.toml`), 2026-12-24 06:50
to 07:37 on 8 cores with nothing else running: **SIGNOFF OPEN**, 26 of 34 items passed, every
failing item on `signoff/pending`, `.ci/run` exit 0. It took **46.1 minutes wall and 185.4
CPU-minutes** (183.6 user, 1.9 system), **over the 180 core-minutes** that keep CI inside 120
minutes on 2 cores, by 5.4. The vground bench, new in this run, took 9.9 of them (its ngspice
runs, two preset levels a corner) and pfdcp 17.5. Run I ran the same benches less vground in
242.2 CPU-minutes; the machines of the two runs were not compared, and the total moved by about a
quarter between them, so the aim is not met with any margin (`docs/failures.md`, whole
sign-off).

Run **I** is the clean-clone `.ci/run` of commit ed9ac71 (`git clone` into /tmp, an empty HOME;
`make`, `make test` with 394 passed, then `signoff run -j 4 signoff/pll.toml`), 2026-12-23 17:46 to
18:49 on 8 cores with nothing else running: **SIGNOFF OPEN**, 24 of 32 items passed, every
failing item on `signoff/pending`, `.ci/run` exit 0. It took **62.4 minutes wall and 242.2
CPU-minutes** (240.4 user, 1.9 system), **over the 180 core-minutes** that keep CI inside 120
minutes on 2 cores (`docs/failures.md`, whole sign-off). Its ngspice CPU per bench: lock 66.4
(19.6 / 21.9 / 24.9 at tt / slow / fast), model 46.0 (of it the ends of Vd 17.6), ring 70.1 (the start case at slow
11.3; run G about 37), phases 18.3, the rest (pfdcp, cpfilter, logic, the benches' Python, tests and build) about 41. The benches that run G also ran took 1.2 to 1.4 times
their run G CPU in this run; the machine was not compared with run G's.

Run **G** is the clean-clone `.ci/run` of commit 7404317 (`git clone` of the repository into
/tmp, an empty HOME; `make`, `make test` with 335 passed, then `signoff run -j 4
signoff/pll.toml`), 2026-12-23 12:58 to 13:38 on 8 cores: **SIGNOFF OPEN**, 23 of 28 items
passed, every failing item on `signoff/pending` (random jitter, quadrature, the three flow rows);
`.ci/run` exits 0 on that verdict (its status was not captured by the shell that started it).
**40.0 minutes wall and 142.3 CPU-minutes** (140.8 user, 1.5 system, the shell's `times` as
`.ci/run` prints it), inside the 180 core-minutes that let CI end within 120 minutes on 2 cores.
Nothing else ran beside it (load about 4, its own four jobs). Its CPU per bench over the three
corners, from each deck's CPU figures and each bench's start and end (estimates, the split is
not exact): lock 47.6, model 20.9, phases 14.9, ring and pfdcp together about 53 (ring about 37),
cpfilter about 3.5, tests, logic and build about 2 core-minutes (run E: ring 98, lock 67, phases
60, pfdcp 43, model 35, cpfilter 6; 311 in all). The lock bench took 14 to 17 minutes wall a
corner.

Run **H**, the clean-clone `.ci/run` of commit bde39a7 (tests and the review table changed after
run G, no bench), 2026-12-23 13:41 to 14:17, gave every figure of run G unchanged: SIGNOFF OPEN,
23 of 28, `.ci/run` exit 0, 335 tests passed, **35.1 minutes wall and 124.7 CPU-minutes** (123.4
user, 1.3 system), nothing else running.

Run **F** is the clean-clone `.ci/run` of commit cfd6004, 2026-12-23 10:01 to 10:44: SIGNOFF OPEN,
43.4 minutes wall, 146.9 CPU-minutes with one to three development ngspice runs beside it (load
up to 7), 332 tests passed. Between F and G the lock bench read PERR's window in phase and moved
its first settle check, the pfdcp bench re-ran a sample whose zero-charge offset lay outside the
offsets sampled, and the logic bench gained four REF-duty cases; every other bench's figures are
equal in the two runs.

Run **E** is the clean-clone `.ci/run` of commit f7e8016, 2026-12-23 00:28 to 01:45 on 8 cores:
SIGNOFF OPEN, 77.3 minutes wall, 311 CPU-minutes, 242 tests passed.

The benches are deterministic (fixed netlists and seeds): repeated runs of the same code gave the
same figures (the lock bench's development runs of commit 81568a7 and run F, the ring and phases
`signoff sim` runs before run E and run E, the ring, model, phases and cpfilter benches in runs F
and G, the vground, pfdcp, cpfilter, lock and slow model benches' `signoff sim` runs of 2026-12-24
and run J, the model, lock and pfdcp benches' and tt vground bench's `signoff sim` runs of the
afternoon of 2026-12-24 and run K), so a row's run-to-run spread on the same code is nil. The lock bench halts its run to
check the settling, and a halt restarts the integration: with its first check two REF cycles
later (run G against run F, the same end) `dj_pp_ps` moved 2.07 → 2.12 / 1.011 → 1.011 / 3.18 →
3.23 ps and the residue at fast 6.0 → 5.0 ps, `model_agreement` by under 0.001 points; that is
its spread under a change of its time steps. Between J and K the PFD's reset changed and the
model took the pump's gain near lock (review X2; `docs/failures.md`, pfd), and these rows moved;
the ring, phases and cpfilter benches, which hold no PFD, gave run J's figures:

- `loop_bandwidth`, `phase_margin`, `lock_time`: the model's Icp is now the PFD and pump's gain
  near lock, 1.10 to 1.12 times the DC current it took before, and the loop's delay is about
  100 ps shorter (REF to UP 234 against 332 ps at tt).
- `static_phase_error`: the 3σ ranges −20.2..16.3 / −29.5..24.4 / −16.5..10.8 → −18.6..17.4 /
  −24.2..20.4 / −18.3..16.3 ps. The PFD's set stacks and Q inverters are wider now; the move was
  not traced to one cause.
- The lock rows: `model_agreement` 4.70 / 5.32 / 6.47 → 7.19 / 13.65 / 7.80 % (the acquisition's
  long pulses see the DC current, below the gain near lock that the model takes), `dj_pp_ps`
  2.42 / 1.01 / 2.27 → 0.91 / 0.31 / 1.99 ps, power 6.79 → 6.83 mW at tt.
- `ground_cm_rest` and `ground_cm_gain`: rest −12.4 / −12.8 / −13.2 → −2.1 / −1.7 / −3.0 mV, gain 0.996 / 0.994 /
  0.996 → 0.999 / 1.000 / 0.998; the gain at VCM, 33.1 / 24.4 / 45.1 → 21.4 / 14.9 / 30.0 µV of C1 a
  ps, lost the excess near lock.
- `random_jitter` 49.65 → 46.75 ps (an estimate), with the loop's bandwidth at slow up (4.23 →
  4.74 MHz at ÷8): the vco bias and V-to-I share 45.1 → 42.6 ps, the bias line's 13.3 → 11.9.
- `loop_bandwidth_vd_ends` and `phase_margin_vd_ends` moved with the loop gain; `pm_end_deg` is now
  met at tt and fast, still missed at slow (47.3°).

Between I and J the pump gained its common-mode
hold (review X1; `docs/failures.md`, cp and lfrc), and these rows moved:

- `static_phase_error`: the 3σ ranges narrowed by 2.6 to 5.0 ps at each end. The hold's devices
  draw their own mismatch and hold the virtual grounds' common mode between the pulses; the
  narrowing was not traced to one cause.
- `pump_symmetry` 0.46 / 0.22 / 0.45 → 0.30 / 0.11 / 0.64 % and `pump_headroom` at fast 2.98 →
  3.48 (met).
- The lock rows: `dj_pp_ps` 2.12 → 2.42 ps at tt and 3.23 → 2.27 ps at fast (1.01 at slow, the
  row's corner, unchanged), `model_agreement` by 0.02 to 0.07 points, power at fast 8.74 → 8.75 mW.
- `random_jitter` is unchanged at 49.65 ps; the pump's share at slow went from 0.8 to 1.08 ps, the
  hold's noise counted in full because it drives the virtual grounds at all times.

The lock transient at tt with the model's response over it (lock bench at tt, run K):

![Lock at tt](docs/img/lock_tt.png)

The tuning curves at tt, slow and fast (ring bench, run F; runs G, I, J and K gave equal figures):

![Tuning curves](docs/img/tuning.png)

Phase noise by source at slow, an estimate of the model (model bench at slow, run K):

![Phase noise by source at slow](docs/img/phase_noise_slow.png)


## Running it

The project needs the tools of this machine: ngspice 45, xschem, Icarus Verilog, GNU make, the
SKY130 kit under `$PDK_ROOT` (`/opt/pdk`), Python 3.11 with pip, and `signoff`, the sign-off
command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything failing is listed in `signoff/pending`, with its reason.

Set up, build the netlists and run the lock at the typical corner (the lock bench at tt took about
14 minutes wall in run G, with other benches running beside it):

    python3 -m pip install numpy scipy control matplotlib pytest cocotb && make lock

Run the tests (the benches' measurement code, the model, the plant, the netlist rules, the logic's
lock-time runner):

    make test

Other targets: `make bench BENCH=phases CORNER=slow SAMPLES=12` runs one bench at one corner
through signoff; `make logic` runs the logic's self-checking bench; `make draw` rewrites the
schematics drawn by script (`cells/draw/`); `make lock-plot`, `make noise-plot` and `make
tuning-plot` redraw the plots from the last runs; `make noise-check CORNER=slow` cross-checks the
ring's white phase noise from its impulse sensitivity against a transient run with seeded noise
currents at its nodes (`benches/ring_noise.py`, about an hour of CPU, outside CI and signoff). CI (`.ci/run`) installs what it uses, builds
everything, runs `make test` and then `signoff run -j 4` (fewer jobs on a smaller machine) on every
configuration in `signoff/`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells, xschem: bias, pfd, cp, opamp, lfrc, vco, phbuf, div; `cells/draw/` holds the scripts that write vco, bias and div |
| `spice/` | levels above: `cpfilter`, `pll_analog`, `pll` |
| `benches/` | the block benches (`ring.py`, `cpfilter.py`, `pfdcp.py`, `vground.py`, `phases.py`), the one loop script `loop.py` (modes `model` and `lock`), the shared module `ngbench.py`, plot scripts, block development decks `dev_*.spice` |
| `model/` | the phase-domain model: `loop.py` (Z(s), K, H(s)), `noise.py`, `plant.py` (event-driven loop for the logic bench), `params.py`, `corners/*.json` (written by the model bench) |
| `rtl/` | control logic, SystemVerilog, one module a file; `rtl/README.md` has ports, registers, states, sequence |
| `tb/` | the logic's self-checking bench (cocotb on Icarus, closed around `model/plant.py`) and the lock-time runner |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `vco.limits.toml`, and `pending` |
| `tests/` | pytest; `cases/` holds test inputs with the scripts that write them |
| `docs/` | `datasheet.md`, `review.md` (every review finding with its test and status), `failures.md`, plots |

The plan's review findings and their status are in `docs/review.md`; each design failure met on the
way, with its cause and fix and every attempt at a missed row, is in `docs/failures.md`.
