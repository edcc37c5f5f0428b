# Design review

The plan was reviewed five times: before design work by reading the requirements and the plan
(R1 to R10, and the cases of a second reading, S1 and S2), after the first transistor loop (T1 to
T7, and T8 from the first ring's noise estimate), once more on the revised plan (U1 to U5), after
the corners (V1 to V7) and on the plan for the ring's redesign (W1 to W5).
Each finding is listed below with the test or run that covers it and where it stands now. "Met"
names the run that shows it; a case whose test belongs to a part not built yet says which part
brings it, and that part stands in `signoff/pending`. Runs are named as in the README's results
table: "run C" marks the figures of this stop (2026-12-22), from the README's runs S and D
(`signoff sim signoff/pll.toml BENCH --corner CORNER` and development runs of `benches/loop.py`) and
from run C, the clean-clone `.ci/run` of commit 775d615, where that run had reached them; the
benches are deterministic (fixed netlists and seeds). "bench, corner" is a `signoff sim` run in the
session named.

A fourth review after the corners (V1 to V7) read the landed design whole, checked the jitter
estimate by a second route and ran held-out lock runs. Its table, at the end, names run G, the
clean-clone `.ci/run` of commit 7404317, and run F, that of cfd6004 (README, results), and the
development runs of 2026-12-23 that docs/failures.md records; the rows above keep the figures of
run C where they were made.

## First plan

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | The band search kept the band below the target, which ±0.4 V can't reach, and FAIL was checked only at bands 0 and 7 | loop never locks | Count the neighbour and keep the band nearer 32, FAIL at any band, a reach rule with drift and overshoot | Logic bench cases `between_bands_*` and `no_band_fits`; ring bench `residual_pct`; model `lock_us` from a cold start at every corner | Built in `rtl/pll_seq.sv`. Logic bench: every between-bands and no-band case passes (`logic.failures` 0, run C) |
| R2 | A frequency-only lock detector flagged LOCK on a railed, slipping loop | false LOCK | PERR from the PFD for a pulse longer than 0.5 ns; LOCK after 32 clean cycles; `locked` defined on phase error | Lock bench `locked`, `perr_at_step`, `perr_in_lock`; logic bench `slip` and `slip_railed` | Built: PERR in `pfd`, detector in `rtl/pll_lockdet.sv`; logic bench `slip`, `slip_railed` pass; lock bench `locked` 1, `perr_at_step` 1, `perr_in_lock` 0 at tt, slow, fast (run C) |
| R3 | Drift after calibration unbudgeted; relock swept the live clock | PHY clock disturbed | Drift in the reach rule, fixed-band drift printed, OE glitch-free, two relocks at most | Ring bench `drift_vd_v` (row `ring_drift`); logic bench `relock_cap`; phases bench `oe_runt` | Reach rule in the sequencer (8 counts), OE on the phase's own low level, relock cap 2 (logic bench `relock_cap` passes); `ring_drift` 0.054 / 0.155 / 0.177 V at tt / slow / fast (ring bench, run C) |
| R4 | A stopped REF or FB froze the status or hung the sequencer | hang | Gray FB counter sampled in REF; FB-clocked REF watchdog | Logic bench `fb_dead`, `ref_lost` | Built in `rtl/pll_fcount.sv`; logic bench `fb_dead` and `ref_lost` pass |
| R5 | The pump's and the op-amp's CM loops fought while the filter was shorted, kicking Vd at hand-over | Vd step at LOOPEN | Pump CM loop parked while LOOPEN = 0; PFDEN one cycle after LOOPEN | cpfilter bench `handover_mv` (project row `handover_mv`, at most 10 mV) at tt, slow, fast | Parking built in `cp`; `handover_mv` met at tt, slow, fast (0 to 2e-10 mV, pump2 runs). The bench is nominal and cannot fail by construction; a 12-instance mismatch development run gave at most 0.026 mV (docs/failures.md) |
| R6 | Loop gain counted (b−1)/b twice; bandwidth undefined; pump current did not track the ring | bandwidth off its row | K = 2·Icp·Kvco·R3/N; `bw_mhz` is the −3 dB bandwidth of H(s); Icp mirrored from the ring's IREP | `tests/test_model.py` (H(s) against G/(1+G) to 1 %); model bench `bw_mhz` at every corner and ratio | Built: `model/loop.py`, H(s) test passes; `bw_mhz` 4.23 to 6.62 MHz over the corners and ratios on the bands used, 3.97 to 6.45 MHz on bands 0 and 7 (model bench, run C) |
| R7 | The sequencer waited less than the bias needed, and EN reset to 0 | lock waits on a write | FAST bypass for 32 cycles; EN resets to 1 | Logic bench `lock_CORNER_N` (reset to LOCK with no writes at /8) and `reset` | Built: EN resets to 1, FAST for 32 cycles; logic bench `lock_*` cases pass |
| R8 | The PFD had a receiver on REF only | static phase error | Identical receivers on REF and FB | pfdcp bench `spe_ps`, 12 samples at every corner | Built; `static_phase_error` met at tt, slow, fast (3σ ranges −18.9..18.1, −29.7..21.5, −12.8..14.2 ps, pfdcp, 12 samples each, attempt 5) |
| R9 | The first paper's pump-headroom measure reads the op-amp's swing on this filter | wrong figure | Transient measure with alternating full-width pulses, CM held within 0.5 % | cpfilter bench `imax_ratio` | Built: `imax_ratio` 2.92 / 3.86 / 2.45 at tt / slow / fast (cpfilter). At the slow-cold crossing 1.97 (a crossing, not a sign-off corner; docs/failures.md) |
| R10 | Bias noise on the ring current missing from the jitter budget | jitter over its row | Ring line RC-filtered with FAST bypass; band switches on the drain side | Model bench `rj_ps` by source at slow | Filter built; band switches on the drain side. `random_jitter` missed (see T8) |
| S1 | Calibrated at −40 °C and warmed to 105 °C on one band, the ring moves far more than the reach allows, and no row judged it | lock lost in use | A gated row for fixed-band drift over temperature and supply | Ring bench `drift_vd_v`, project row `ring_drift` | Built as the project row `ring_drift` (U5's form): met, 0.054 / 0.155 / 0.177 V at tt / slow / fast (ring bench, run C) |
| S2 | LOCK depends on PERR, which no transistor bench checked | LOCK never set, or set falsely | The lock run also requires PERR = 1 during the 1 ns step and PERR = 0 over the last 20 cycles | Lock bench, project rows `lock_perr_step` and `lock_perr_settled` | Built: rows `lock_perr_step` and `lock_perr_settled`, met at tt, slow, fast (1 and 0, lock bench, run C) |

## First transistor loop and the first ring's noise

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| T1 | Twelve phase buffers under mismatch: delay σ 8.4 ps, duty σ 2.35 % | quadrature and duty rows missed | A buffer whose delay and mismatch are both small | phases bench, 12 samples at tt, slow, fast | Buffer with a CML input, receiver pair and self-biased stage (`phbuf`): 12 instances on an 800 MHz input gave rise σ 1.7 ps, duty σ 0.23 % at tt (development run). On the CML ring (phases bench, 12 samples, run C): duty met at every corner (48.4..50.8, 50.4..51.7, 47.8..49.0 % at tt, slow, fast, 3σ; signoff sim runs of 2026-12-22/23 23:51 to 00:24, each sample from a `.nodeset` start); quadrature missed (see U1) |
| T2 | A fixed band moved 44 % from −40 to 105 °C; pushing 0.75 %/% | lock lost as the chip warms | Ring line with a temperature coefficient that cancels the ring's; less supply dependence | Ring bench `drift_vd_v` (row `ring_drift`) and `push_pct` at tt, slow, fast | Ring line flat over temperature: fixed-band drift 3.5 / −3.5 / 4.4 % and `ring_drift` 0.054 / 0.155 / 0.177 V at tt / slow / fast, met (ring bench, run C, settled point runs); `push_pct` 0.42 / 0.44 / 0.42 %/%, over the plan's 0.3 (four attempts in docs/failures.md; open) |
| T3 | V-to-I gain fixed while the band current grows; band 0 stops at −0.4 V at slow-cold | Kvco/f and loop gain change with band | Equal band units, geometric bands; V-to-I tails from the band units | Ring bench runs every band at both ends of its reach; model rows at bands 0 and 7 | Built: equal units n = 12..45, V-to-I tails from the units; Kvco/f 0.92–0.76 / 0.86–0.70 / 0.91–0.82 /V over bands 0 to 7 at tt / slow / fast (ring bench, run C), not equal within ±10 % (docs/failures.md); every band runs at both ends of its reach at every corner |
| T4 | Loop gain not process-independent; slow ÷6 over the bandwidth row; model without the sampling delay | bandwidth and model rows at risk | Re-centre α after T3; model carries the PFD's sampling delay and the V-to-I pole; LOL only on a slip or PERR held 64 cycles | Model bench `bw_mhz`, `pm_deg` at every corner, ratio, bands 0 and 7; lock bench `model_err_pct`; logic bench `kick_*`, `perr_held` | Model carries the sampling delay (found ≈ 0.6 ns effective) and the V-to-I pole; α = 5/8 kept, bands 0 and 7 judged at their own Kvco/f × target; bandwidth 3.97 to 6.62 MHz and phase margin 55.9 to 57.9° at every corner, ratio and band judged (model bench, run C). LOL rule built; logic bench `kick_6`, `kick_8`, `perr_held` pass |
| T5 | The ring has a stable latched DC state, hidden by the lock bench's `.ic` | ring never starts | Common-mode control in each stage; EN toggled once before "no FB" | Ring bench `start_ok` (project row `ring_start`) at every corner; logic bench `fb_dead` | CML stages have no latched state; `ring_start` 1 at tt, slow, fast (ring bench, run C: every band from EN, no `.ic`); the no-FB retry is built and passes `fb_dead`. The phases and loop benches start the ring from the EN = 1 operating point (a 2 fC kick, or `.ic` on S1 in the loop decks) and start the buffers' keepers latched for the operating point; the start itself is judged by `ring_start` |
| T6 | At 1.71 V the op-amp's output CM sat 0.86 % off VCM; pump mirror Vds 0.20 V at ss, −40 °C | pump headroom row reads 0 | CMFB offset under 1 mV; mirror with Vds ≥ 0.3 V at 2 × Icp | cpfilter bench at tt, slow, fast; pump mirror Vds in `dev_cp.spice` at ss, 1.71 V, −40 °C | Op-amp CMFB −0.08 to −0.10 mV from VCM at every corner (cpfilter `output_cm_mv`); pump mirror Vds 0.82 V at 2 × Icp at ss, 1.71 V, −40 °C (dev_cp). The pump's own CMFB sits 1.9 to 2.8 mV off (inside the 0.5 % window; docs/failures.md) |
| T7 | Decks fixed VCM at 0.9 V and IREP at VDD − 0.7 V; "settled static phase error" still decaying | figures not what they claim | VCM = VDD/2 and real neighbours; the lock run prints a settling residue; SPE from the pfdcp bench | cpfilter, pfdcp, ring, phases benches (real bias cell, real neighbours); lock bench `settling_residue_ps` | Built in every block bench (real bias cell, VCM = VDD/2, real neighbours); the lock bench prints `settling_residue_ps`; SPE from pfdcp |
| T8 | The ring's shared bias sets its random jitter at about 27 ps rms against 3.8 ps from its own nodes | random jitter row missed | Band current through large mirrors and an RC filter well below the loop bandwidth, V-to-I kept apart; 2 ps budget | Model bench `rj_ps` and its noise by source at slow; `docs/img/phase_noise_slow.png` | Open: `rj_ps` 48.3 ps at slow on the committed cells (model bench, estimate, this session), led by the vco's replica loop (36.8 ps of its 44.4) and V-to-I; three attempts on copies (filtered references, 4× replica, 4× V-to-I) reached 25.7 ps but the ring no longer started from EN, and none is kept (docs/failures.md, vco); `random_jitter` stays in `signoff/pending` |

## Revised plan

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| U1 | With σ(duty) 0.8 % and σ(skew) 2.5 ps the rows still fail as they are judged (worst of four, mean ± 3σ) | quadrature and duty rows missed | σ(duty) ≤ 0.45 % an output, offset ≤ 0.2 %; σ ≤ 1.8 ps a spacing, ring and buffers together | phases bench, 12 samples at tt, slow, fast | Missed: the CML ring's own spacing error is about 6 ps rms against 1.8 ps for ring and buffers; a near-rail ring reached 1.8 ps for the ring alone and was not kept (drift and convergence, docs/failures.md). `quadrature` −21.1..+23.4 / −16.3..+20.1 ps at tt / slow and −27.9..+21.0 at fast against ±12 ps (phases bench, signoff sim runs of 2026-12-22/23); σ a spacing 3.2 to 6.4 ps at tt |
| U2 | A pump fed by the whole ring current makes the loop gain follow the band | bandwidth row missed at band 0 or 7 | Pump mirrors one band unit; V-to-I gain grows with the units on | Model bench rows at bands 0 and 7 at every corner; lock bench's model with Kvco and Icp on the band the lock run uses | Built: IREP is 10 DC units, Icp = 5/8 IREP; the model judges bands 0 and 7; the lock bench's model takes Kvco and Icp on the band the lock run uses |
| U3 | A linear DAC's low bands outrun a uniform reach | lock misses at 600 MHz at fast | Geometric band steps of about 16 %; reach rule at 0.4 V with pushing and drift terms | Ring bench `overlap_pct`, `residual_pct`, `push_pct` | Built: bands n = 12, 15, 18, 21, 25, 30, 37, 45; overlap 79.0 / 77.7 / 80.5 % at tt / slow / fast (ring bench, run C); the search keeps bands 1–3 at tt, 1–4 at slow, 0–2 at fast |
| U4 | After T2 and extraction the top band and the divider fall short | 800 MHz out of reach after extraction | Bands planned for an extraction factor of 0.45 at slow; divider benched at 1.1 × the fast top | Ring bench `f_high_mhz` at slow; divider count at the fast top | Band 7 top at slow 1461 MHz on the schematic (ring bench, run C), short of the 1780 MHz that a factor of 0.45 asks for: the bands are re-centred on the drawn ring's measured factor (ring_layout). The divider counts right to 4.0 GHz alone at ff; in the ring bench 0 of 62 to 87 FB periods miscount at each corner, to band 7's top at /6, /7, /8 |
| U5 | `ring_drift` calibrated only at the corner's own temperature | the failing case never judged | Calibrate at each end of temperature and of supply, take the worst |Vd| over the rest | Ring bench `drift_vd_v` | Built: `drift_vd_v` calibrates at each end of temperature and supply at the corner's process |

## After the corners

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| V1 | A REF gap of 1 to 4 pulses while locked steps the FB − REF count by 2: a slip, a full band search and a relock; a fixed FB lag left a permanent +1 in the count | the PHY loses its clock for about 2 µs where the loop would ride through | FB's Gray count sampled on REF's falling edge; two or more FB edges between REF edges, with PERR clear on the four REF edges before, is a REF gap: the difference re-zeroed, LOCK and the band kept, no search, and REFLOST set once PERR has stayed clear for 8 REF cycles after it | Logic bench cases `gap_1`, `gap_2`, `gap_4`, `gap_5` (FB ±100 ps around REF), `gap_3_late` (FB a fixed 0.3 ns late), `gap_1_slow`, `gap_2_fast`, `gap_twice` (two single-pulse gaps 10 µs apart), `gap_late` (3 µs apart, FB late), `gap_1_duty25`, `gap_2_duty25`, `gap_1_duty80`, `gap_2_duty80` (REF's duty at 25 and 80 %), `slip_jitter`; `tests/test_logic_gaps.py` | Built in `rtl/pll_lockdet.sv` and `rtl/pll_seq.sv`. Every gap case passes in run G (no search, band and relock count kept, REFLOST set; the 5-pulse gap also meets the watchdog's holdover); `logic_bench` 0 and `logic_reset` 0 over 45 cases. REF's duty is 25 to 80 %: at 20 % a one-pulse gap was read as a slip (development runs, docs/failures.md). Open, written in rtl/README: a second gap within about 50 REF cycles of the first is not told from a slip (two pulses give LOL without REFLOST), and no case covers it |
| V2 | The relock count clears only on RESTART or EN = 0, so three recovered losses days apart end in FAIL | the clock stops until software restarts it | The count clears once LOCK has held 4096 REF cycles (41 µs; datasheet, lock detector) | Logic bench `relock_spread` (three slips, each after more than the clear time locked: each relocks, no FAIL) and `relock_cap` (losses in a row: FAIL with CAUSE = 0) | Built in `rtl/pll_seq.sv`; both cases pass in run G. A holdover (REF lost for 5 pulses or more) drops LOCK and restarts the clear time, so slips far apart with such losses between them still add up (development run; rtl/README and the datasheet say so) |
| V3 | FB is driven by a small pair and is also the logic's clock, whose load no bench carries; 60 fF more would move the static phase error by up to 31 ps | `static_phase_error` at risk at slow | A clock buffer on FB at the divider, one branch to the PFD (FB) and one to the logic (FBL); every bench loads FBL with a kit flip-flop's clock pin and a 30 fF route estimate | pfdcp bench at tt, slow, fast (12 samples) in run G; development runs with the branch at 0, 30 and 60 fF (`PFDCP_FBL_ROUTE_FF`) | Built in `cells/div.sch`. `static_phase_error` −25.0..18.9 / −34.5..27.1 / −21.5..14.1 ps, met (run G, where two slow samples whose line crossed zero outside the offsets sampled were run again centred; wider than run E by the new devices' mismatch draws). From 0 to 60 fF no sample's `spe_ps` moved by more than 0.76 / 0.52 / 0.64 ps at tt / slow / fast (development runs, docs/failures.md). Open: the logic clocks about 36 flip-flops on FB, more than the branch is benched with; the datasheet asks its synthesis to drive them through a clock buffer or tree from FBL |
| V4 | The ISF kicks were spaced on a period read from another deck and covered 0.20 to 0.44 of the cycle; band windows read while the ring settled | the jitter estimate and the bands skewed | Kicks placed from the ISF run's own edges, their phase coverage printed and a run under 0.9 refused; bands read after the ring and the buffers' bias have settled | Model bench `isf_coverage`, `rj_ps` and noise by source at slow; `tests/test_model.py` (coverage of known phases, kicks off the ring's period refused); ring bench's settled corner run | Built. Runs F and G at slow: coverage 0.936, `rj_ps` 49.65 ps (estimate; ring white 15.2, ring flicker 3.6, vco bias and V-to-I 45.1, bias line 13.3, R3 2.2, op-amp 1.5, pump 0.8 ps), against the review's rerun of 48.5 (ring white 11.6, flicker 3.1). `band_high` 1.2 to 2.1 % lower read settled. `random_jitter` stays missed (V5) |
| V5 | The CML ring's frequency is set by a ratio of small currents that a fast loop copies onto it; its low swing sets both its noise and its spacing error | `random_jitter` and `quadrature` missed | A ring whose frequency is set only by large or filtered quantities, redesigned before the ring is drawn | The ring's redesign: two candidate cores compared on numbers, then `rj_ps` and `quadrature` at every corner | Open: two candidate cores built and measured (docs/failures.md, vco): the full-swing current-starved ring is no-go, the symmetric-load ring's first version misses pushing (0.90 %/%), fixed-band drift (31 %) and quadrature (−17.4..18.1 ps at tt) and gave no jitter figure; the CML ring stays, and `random_jitter` 49.65 ps and `quadrature` −27.4..23.5 ps stay in `signoff/pending` (runs G and I) |
| V6 | The clean-clone sign-off took 311 CPU-minutes (195 idle): over CI's 120 minutes on 2 cores | nothing lands on a small machine | Point runs only where a row or the search needs them, runs that end once settled, shorter mismatch transients, set-ups shared | The whole clean-clone `.ci/run`, CPU by the shell's `times` | Met: run G took 142.3 CPU-minutes and 40.0 minutes wall on 8 cores with nothing else running (run F 146.9 and 43.4 with one to three other ngspice runs beside it; run E 311); each row's before and after is in the README |
| V7 | The lock run started from a preset 1 ns step at the right frequency, so the acquisition from the hand-over ran nowhere; `dj_pp_ps` and the residue were read on a tail still settling | lock rows judged on a start the chip never has | The lock run starts at the hand-over: Vd = 0 on the band the bench's own search keeps (as the RTL does it), LOOPEN, then PFDEN a REF cycle later, REF at a fixed phase, no preset; it ends once the last 20 compares lie within ±60 ps and span at most 10 ps; the model takes the same start and `model_err_pct` is over the largest excursion | Lock bench at tt, slow, fast (run G); `tests/test_lock_measure.py` (hand-over times, settle checks, the model error over the largest excursion, PERR's window in phase, a run ended at the first check) | Built. Run G: locked 1 at every corner, `model_err_pct` 4.68 / 5.25 / 6.43 %, `dj_pp_ps` 2.12 / 1.01 / 3.23 ps, `perr_at_step` 1 (PERR held 18 / 30 / 35 cycles, PERR's window read in phase as the window less the reset pulse), `perr_in_lock` 0, run after PFDEN about 0.82 / 1.22 / 0.74 µs. Open: the settling residue (18.6 / 16.4 / 5.0 ps) still falls by 3.0 / 5.1 / 1.6 ps per 100 ns over the 20 compares it is read on; a round to read `dj_pp_ps` against a slower trend was stopped before a clean-clone run and did not land (docs/failures.md) |

## Revised ring plan

One reader of the plan for the ring's redesign (W1 to W5). None is built yet: the ring's redesign
(review V5) is the next piece of work, and each row names the test or run that will judge it.
Until then `random_jitter` and `quadrature` stand in `signoff/pending`.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| W1 | IREP copies a DC unit only, so the loop gain moves with Vd (0.75× to 1.5× over ±0.4 V) and with γ < 1 | bandwidth and phase-margin rows missed on a part calibrated cold and run hot | IREP copies a whole unit, its DC part and its V-to-I share | Ring bench γ for every band at ±0.4 V at every corner; model bandwidth and phase margin at the worst `ring_drift` Vd; `imax_ratio` at Icp for Vd = +0.4 V | Benches built, design open: the model bench judges the project rows `loop_bandwidth_vd_ends` and `phase_margin_vd_ends` (`bw_end_mhz`, `pm_end_deg`, the same limits) on the bands used at ±0.4 V (Kvco/f there times the target, Icp from IREP there) and prints `k_ratio_vd_low`/`_high`; on the present vco (IREP DC only) K moves 1.60–1.71× / 0.59–0.60× at tt and 1.73–1.83× / 0.57–0.60× at slow, `bw_mhz` 9.44–9.59 MHz at −0.4 V (tt) and 2.51–2.66 MHz at +0.4 V (slow), PM 49.2° at slow (signoff sim, 2026-12-23; fast not run); cpfilter takes IREP from the vco at Vd = +0.4 V: `imax_ratio` 2.98 at tt, Icp 10.28 µA at +0.4 V and at 0. the ring bench prints γ for every band at ±0.4 V from IREP, and refuses it where IREP does not move with Vd (the present vco, at every corner). Waits for the ring redesign |
| W2 | Raising the unit current by a third neither covers an extraction factor of 0.45 nor keeps the reach | 800 MHz out of reach after extraction | One scale k = (0.6/0.45)^(1/γ) on each unit's DC and V-to-I parts together; bands planned for 0.6 at slow without wire estimates | Band 7's top at ss, 1.71 V, both temperature ends, at the planned and the raised scale; divider at 1.1 × the raised fast top | Open: band 7 at +0.4 V at ss, 1.71 V without the wire estimates measured on both candidates (A 1604 / 1626 MHz, 1693 / 1712 at the raised scale against 1778; B 1460 / 1594 MHz, raised scale not run) at −40 / 105 °C; the ring bench's divider case at 1.1 × 0.6/0.45 × the fast top is built (`divider_top`, met on the present vco at 3355.7 MHz); the present bands stay planned for 0.45 |
| W3 | Kvco/f of about 0.5 /V contradicts the reach rule, and the loop's noise line is already full | lock reach or jitter budget missed | Kvco/f from the kept core's measured drift and pushing by the reach rule; V-to-I its own 2 ps line | Ring bench drift and pushing of the kept core; model `rj_ps` by source at slow | Open: waits for a kept core (candidate B's drift and pushing, docs/failures.md) |
| W4 | FAST cannot reach the vco's filters, so a filtered ring can stay dead or move through the search | ring dead or counts spoiled at start | FAST as a vco port and a pin of `pll_analog` that charges the filters | Start case at ss, 1.71 V, both temperature ends: each band within 0.5 % of settled when FAST falls and at the first count; the RTL's bias wait, the model's cold start and the retry set from it | Open: FAST is a port of the vco and of every deck that places it (the CML vco leaves it unconnected, having no filter of its own); the ring bench's start case at slow is built (`ring_start_settled`, 1.18 % on the present vco, pending); the bias wait is unchanged until a kept core's start case sets it |
| W5 | The candidate comparison leaves out what sank the full-swing ring before | a core kept that fails pushing, drift or start | Go or no-go on numbers against that ring's recorded figures | Both cores at slow on short decks: figure of merit, pushing, drift, γ spread, band 7 at the raised scale, no latched DC solution, a band 7 → 0 step, spacing σ through each core's buffer, power, recorded in docs/failures.md | Run on both candidates, recorded in docs/failures.md: A no-go (pushing 1.81 %/%, drift 46 %, latched at ff 105 °C, raised top missed, no figure of merit); B's first version passes start, step and the planned top but misses pushing and drift, and its figure of merit was not measured. Open until a core passes |


## Found in lock

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| X1 | In lock the virtual grounds' common mode ran down, to −0.41 V at fast | loop loses lock | Always-on common-mode hold in `cp` | vground bench, rows `ground_cm_rest`, `ground_cm_gain` | Met at every corner (runs J and K) |
| X2 | Near lock the PFD and pump gave 1.6 to 1.7 times the model's DC Icp: 8 to 11 MHz | bandwidth row missed | PFD reset from Q; model takes near-lock gain | model bench, row `pump_gain_lock` | Met (run K) |
