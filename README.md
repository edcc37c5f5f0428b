# zinjectdramclock

A four-phase clock-multiplier PLL on SKY130 at 1.8 V, for the clock and strobe of a DRAM interface
PHY. A 100 MHz reference is multiplied by 6, 7 or 8 to give 600, 700 or 800 MHz on four outputs
spaced by a quarter cycle (CLK0, CLK90, CLK180, CLK270), from −40 to 105 °C and 1.71 to 1.89 V.
Its loop filter is active and fully differential: a differential charge pump drives a two-stage
Miller op-amp whose virtual ground holds both pump outputs at one voltage, with R3, C2 and C1 in
each feedback path. The pump current is mirrored from the ring's own current, so the loop gain
does not depend on process or on the ratio.

```
 REF 100 MHz ──► PFD ──UP/UPB, DN/DNB──► CP ──INP/INN──► OPAMP + LFRC ──VCP/VCN──► VCO
                 ▲  matched receivers,   fully diff.,    R3 + C2, C1 each side    │ V-to-I, 3-bit bands,
                 │  reset delay, PERR    own CM loop     (virtual ground)         │ 4-stage diff. ring
                 │                        ▲ IREP (Icp = alpha * Iring) ◄──────────┤
                 └──── FB ◄── DIV /6/7/8 (TSPC) ◄── PHBUF (stage 2) ◄─────────────┤ 8 phases
                                                    PHBUF x8 (OE, duty trim) ◄────┘ ──► CLK0/90/180/270
 BIAS: beta multiplier with start-up, RC-filtered ring line with FAST bypass, VCM = 0.9 V
```

## Results

Every row of the specification, with its limit. "Schematic" figures come from transistor
schematics with junction areas and estimated wire loads; nothing has been extracted yet. A row
marked pending is not met or not built, and stands in `signoff/pending` with its reason.

| row | limit | figure | source | run |
|---|---|---|---|---|
| Closed loop locks at tt (`lock_typical`) | locked = 1 | 1: settles in 253 ns from a 1 ns step, settled phase error +3.6 ps | schematic | run 1 |
| Closed loop locks at every corner (`lock_every_corner`) | locked = 1 | 1 at tt, slow and fast; settling 253, 173 and 283 ns; settled phase error +3.6, +4.9 and +4.7 ps | schematic | run 1 |
| Power at 800 MHz, tt (`power`) | ≤ 12 mW | 4.38 mW | schematic | run 1 |
| Reference-induced jitter at 800 MHz, slow (`reference_jitter`) | ≤ 18 ps p-p, after extraction | 0.58 ps p-p, deterministic jitter of a noiseless run | schematic; the extracted ring is pending (`ring_layout`) | run 1 |
| PERR flags the 1 ns step (`lock_perr_step`, project row) | 1 | 1 at tt, slow and fast | schematic | run 1 |
| PERR low in lock (`lock_perr_settled`, project row) | 0 | 0 at tt, slow and fast | schematic | run 1 |
| Band bottom (`band_low`) | ≤ 600 MHz | pending: the ring bench is not built | | |
| Band top (`band_high`) | ≥ 800 MHz | pending: the ring bench is not built | | |
| Band overlap (`band_overlap`) | ≥ 10 % | pending: the ring bench is not built | | |
| Loop bandwidth, each ratio (`loop_bandwidth`) | 3 to 8 MHz | pending: the model is not built | | |
| Phase margin, each ratio (`phase_margin`) | ≥ 50° | pending: the model is not built | | |
| Random jitter, 10 kHz to 50 MHz, slow (`random_jitter`) | ≤ 8 ps rms (estimate) | pending: the model is not built | | |
| Random jitter, stretch (`random_jitter_stretch`) | ≤ 6 ps rms (estimate) | pending: the model is not built; gates nothing | | |
| Static phase error, 3σ (`static_phase_error`) | ±40 ps | pending: the pfdcp bench is not built | | |
| Quadrature spacing error, 3σ (`quadrature`) | ±12 ps | pending: the phases bench is not built | | |
| Duty cycle, 3σ (`duty_cycle`) | 47 to 53 % | pending: the phases bench is not built | | |
| Lock from reset, each ratio (`lock_time`) | ≤ 5 µs | pending: the model is not built | | |
| Model against transistors (`model_agreement`) | ≤ 20 % | pending: the model is not built | | |
| Pump headroom (`pump_headroom`) | ≥ 2 | pending: the cpfilter bench is not built | | |
| Pump minimum pulse (`pump_min_pulse`) | ≤ 150 ps | pending: the cpfilter bench is not built | | |
| Pump symmetry (`pump_symmetry`) | ≤ 2 % | pending: the cpfilter bench is not built | | |
| Logic bench failures (`logic_bench`) | 0 | pending: the logic is not written | | |
| Unknown outputs after reset (`logic_reset`) | 0 | pending: the logic is not written | | |
| Setup slack, slow and fast (`flow_setup`) | ≥ 0 ns | pending: the logic is not through the flow | | |
| Hold slack, slow and fast (`flow_hold`) | ≥ 0 ns | pending: the logic is not through the flow | | |
| Routing violations (`flow_routing`) | 0 | pending: the logic is not through the flow | | |

Runs, both of 2026-12-21 and both noiseless transients of the whole transistor deck:

1. `.ci/run` on a clean clone of commit 7050a6f, that is `signoff run signoff/pll.toml`. Its
   lock bench ran at tt (1.8 V, 27 °C), slow (ss, 1.71 V, 105 °C, high R and C) and fast (ff,
   1.89 V, −40 °C, low R and C), and it ended SIGNOFF OPEN with every failing row in
   `signoff/pending`.
2. `make lock`, that is `signoff sim signoff/pll.toml lock --corner tt`, which gave the same tt
   figures and the plot below.

The lock transient at tt, from run 2 (`make lock-plot` redraws it after `make lock`):

![Lock at tt](docs/img/lock_tt.png)

At slow and fast, run 1 drew 4.13 and 4.70 mW. The band nearest 800 MHz at Vd = 0 was band 2 at
tt (832 MHz, Kvco 662 MHz/V) and slow (813 MHz, 592 MHz/V), and band 1 at fast (715 MHz,
707 MHz/V).
The plan's review findings and their status are in `docs/review.md`, and each design failure met
on the way is in `docs/failures.md`.

## Running it

You need the tools of this machine: ngspice 45, xschem, GNU make, the SKY130 kit under `$PDK_ROOT`
(`/opt/pdk`), Python 3.11 with pip, and `signoff`, the sign-off command that judges every row. Only
a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is
still listed in `signoff/pending`.

Set up, build the netlists and run the lock at the typical corner (about ten minutes):

    python3 -m pip install numpy scipy control matplotlib pytest && make lock

Run the tests of the bench's own measurement code:

    make test

`make` alone builds the cell netlists from the xschem schematics in `cells/` into `build/cells/`.
CI (`.ci/run`) builds everything, runs the tests and then `signoff run signoff/pll.toml`, whole.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | leaf cells, xschem: bias, pfd, cp, opamp, lfrc, vco, phbuf, div |
| `spice/` | levels above: `cpfilter`, `pll_analog`, `pll` |
| `benches/` | `pll.py` (the lock bench), block development decks `dev_*.spice`, the behavioural development loop |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml` and `pending` |
| `tests/` | pytest of the bench's measurements; `cases/` holds their waveforms and the script that makes them |
| `docs/` | review table, design failures, plots |

## Lock bench

`benches/pll.py` runs at the corner that signoff gives it, in its run folder. It first runs the
whole transistor deck with the PFD held off: one run steps the band code every 12 ns to find each
band's frequency at Vd = 0 and picks the band nearest 800 MHz, a second run at Vd = ±0.2 V gives the
gain, and a third checks the preset Vd (refined by secant, three tries at most). Vd is preset by
floating sources across the op-amp's outputs and inputs that switch off at 100 ps. The closed-loop
run then enables the PFD 2 ns before an FB edge, with REF placed 1 ns after it, and runs 1 µs.
Phase error is FB minus REF at the PFD's pins. `locked` is 1 when it stays within ±60 ps for the
last 20 REF cycles and CLK0 averages 800 MHz within 0.1 %; `power_mw` is the IP's supply power over
the last 10 REF cycles with the outputs on a `sky130_fd_sc_hd__clkbuf_8` and 30 fF each (the loads
have their own supply); `dj_pp_ps` is the peak-to-peak departure of CLK0's rising edges from a
straight line over the last 10 REF cycles. The run is noiseless, so `dj_pp_ps` is deterministic
jitter, never random jitter. `perr_at_step` and `perr_in_lock` report PERR during the step and over
the last 20 cycles.

The development options `--behavioural CELLS`, `--header` and `--dir` run the same flow outside
signoff with some cells replaced by the stand-ins of `benches/behavioural.spice`; they were used to
close the loop on behavioural blocks and swap in transistors one block at a time.
