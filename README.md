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

RESULTS_TABLE

Block figures measured so far on each block's development deck are in `docs/failures.md` and
`docs/review.md`; the plan's review findings and their status are in `docs/review.md`.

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
