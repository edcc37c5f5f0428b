# Design failures

Each failure met while designing, with its cause and fix. Block figures are from the block's
development deck in `benches/` at tt unless a corner is named; loop figures are from runs of the
lock bench (then benches/pll.py, now benches/loop.py lock). Later notes name their bench or deck and
corner; "signoff" runs are `signoff sim signoff/pll.toml BENCH`, schematic.

## Closing the loop

**Behavioural phase integrator started at 4.5e11 V.** The development vco integrated frequency on a
capacitor with a 1 TΩ leak, so the operating point put its phase node at 4.5e11 V and the run
crawled at 0.6 ps steps. Fix: the integrator's current flows only for t > 0.

**Behavioural filter switches never closed.** Their control was VSS − LOOPEN with a threshold of
+0.9 V, which that voltage never reaches. Fix: threshold −0.9 V.

**Behavioural pump held no common mode.** Its CM correction, written as a G element with a value
expression, left the op-amp inputs at 0 V in the operating point. Fix: a B current source with ten
times the gain.

**Swapping in the transistor op-amp opened the loop** (phase error ran away past −4 ns, output at
838 MHz). The deck preset Vd with `.ic` on both op-amp outputs and both inputs, which also forced
both common modes. The op-amp's own output CM sits 2.4 mV above VCM, so in the operating point its
CM loop ran to a rail (stage-1 outputs at 0.34 V); released at t = 0, the filter's floating nodes
jumped by 0.7 V and the inputs fell to 0 V, where the input pair is off. Fix: Vd is preset by
floating sources across the outputs (Vd) and across the inputs (0 V), switched off at 100 ps, so each
common mode is set by its own loop.

## model and lock bench

**Lock and model benches over their CPU budget, attempt 6** (signoff sim of the lock bench at tt,
slow and fast, 2026-12-22 23:01 to 00:11, load 3 to 6; model bench development runs 22:43 to 23:26):
KLU in the transient decks (ring, fm, isf and whole-loop decks; the noise decks keep the sparse
solver, which KLU breaks there) and the closed run ended once 20 REF edges in a row lay within
60 ps (ngspice `stop when` and `resume`, the check in the control script): 502 / 495 / 461 ns in
place of 615 / 647 / 555, 22.1 / 20.4 / 23.9 CPU-minutes against 15. Ended there, the last 10 REF
cycles at fast still held the loop's settling wobble (37 to 19 ps) and dj_pp_ps read 13.03 ps
against 1.89, so the early end was not kept; KLU alone is (about 15 % of the closed run). Model
bench with KLU: 8.3 / 15.9 / 11.0 CPU-minutes at tt / slow / fast against 10 / 14 / 10, figures
within 0.13 ps (rj_ps 48.16 against 48.29, an estimate) and 0.11 us (lock_us at fast, /7). Not met.
Next: end the closed run once the error is within the window and flat; merge the open preset into
the closed run (`alter` of REF's pulse at a halt works on a small deck).

**The plant ran past events scheduled inside an advance** (logic bench, tt, /7, band 1): the loop
railed at Vd = +0.5 V with FB at 133 MHz and only UP pulses, and 11 logic checks missed (loops that
never locked or relocked). An FB edge found while advancing to the next REF edge scheduled the PFD
reset and the pump change, but the advance went on to its old target, so the next FB edge met DN
still set and was lost. Fix: the advance returns after each FB edge and the run re-reads its events.
Test: one pulse must deliver Icp times the edge difference (the old plant gave 63 fC for 14 fC).

**Vd ran past its limit** (plant tests) once that fix made segments start at the limit with the
current turning outward: the crossing was looked for only from inside. Fix: such a segment takes the
limit at once.

**Plant tests passed anything.** `pytest.approx` with its default absolute tolerance of 1e-12 was
used on values of 1e-15 (fC) and 1e-12 F. Fix: every small-valued comparison gives `abs=`.

**The pfd deck's PERR sweep missed the slow corner's window** (model bench, slow): widths up to
0.63 ns never set PERR; the window is about 0.75 ns there (PERR on between 0.73 and 0.78 ns in a
wider sweep), not the plan's 0.5 ns. Fix: offsets from 0.15 to 0.95 ns in 50 ps steps (widths to
about 1.2 ns).

**The op-amp range read half its gain** (model bench, signoff, tt): a DC sweep with 20 kΩ feedback
jumped to another operating point at one step and loaded the second stage. Fix: 200 kΩ feedback and
a slow transient ramp, each limit read on the ramp out from zero.

**The pfd deck stopped on "timestep too small"** (model bench, 10 ps steps) with the pump's outputs
held by ideal sources. Fix: 10 Ω between each pump output and its holding source.

**The pfd deck found no pulse in its first cycle at fast** (development run, first-cut vco, ff,
1.89 V, −40 °C): the operating point left UP and DN at 1.09 V. Fix: the first aligned cycle only
settles the flip-flops and is not measured.

**Band and Kvco windows too short at the bottom band** (model bench, tt): a 6 ns window held two
edges at 448 MHz. Fix: 7 ns windows, after the ring's start-up settling (about 8 ns).

**Kvco about 3 % low at slow** (model bench, slow, CML vco with bands n = 12..45): the ring's
frequency after each Vd step still moves about 1 MHz a cycle at the end of the 7 ns windows (a fast
part of about 1.5 ns, a slow one of 5 ns or more). Open.

**ISF read a constant lag at every phase** (model bench, first try, tt): the ring's frequency was
still settling from its start at 15 ns, so lines extrapolated over 8 cycles drifted apart. Fix:
kicks from 25 ns, lines fitted before and after each kick and compared at the kick.

**ISF kicks too large for the CML ring** (model bench, signoff, slow): 2 fC moved S1P by about a
quarter of its 0.5 V swing, gave a lag of one sign at every phase (mean −40.8, rms 45.0 rad/pC) and
stalled the kicks' walk through the cycle (phases 0.15 to 0.43 only). Fix: 0.25 fC (a full cycle,
rms 42.5, mean +14.0 rad/pC; 0.5 fC gives the same shape within a few rad/pC). The mean grows as the
settle between kicks shrinks (+3.5 to +14.4 rad/pC), so kicks are 7 cycles apart, 4 of settle.

**The parameter files' netlist digest was the same for every run**: it hashed signoff's include list
only. Fix: it hashes the included cells too (test added).

**Loop bandwidth over 8 MHz on band 7** (model bench, signoff, tt): on the first-cut cells 2 of 8
were over (/6 band 7 9.60 MHz, /7 band 7 8.31 MHz); on the CML ring band 7 at its own Kvco, a band
no ratio locks to at 800 MHz, gave 11.8 to 14.7 MHz. Since then bands 0 and 7 are taken as if used
(their own Kvco/f times the ratio's target, their own Icp): band 7 gives 4.93 MHz at tt. This is
the reading of U2 the project takes: a band is judged at the frequency it would be used at. (Fast, where every ratio used band 0: see vco, bottom band.)

**The lock deck's virtual grounds started at 0.16 V** (lock bench, signoff, slow): locked 0,
model_err_pct 102.8 %, residue −394 ps. INP/INN sat at 0.156/0.154 V in the operating point with the
op-amp's NMOS pair off, so the filter did not integrate: the deck has LOOPEN = 1 from t = 0, so only
the pump's CM loop sets the inputs' common mode. Fix (bench): the preset also holds INP at VDD/2
until 100 ps; rerun at slow: locked 1, model_err_pct 11.67 %. The IP starts with LOOPEN = 0.

**Random jitter at slow** (model bench, signoff, slow; an estimate against the 8 ps row): CML vco,
bands n = 14..45: 62.2 ps (2 fC kicks) and 60.3 ps; n = 12..45: 53.95 and 54.16 ps, and 61.09 ps
with the later phase buffers. By source in the last run: vco's shared bias and V-to-I 49.4,
bias line 32.3, ring white 14.9, ring flicker 3.7, R3 2.4, op-amp 1.6, pump 0.8 ps; the ring's own
white noise alone is over the row. These are runs on changing cells, none aimed at this row. Not
met; the CML ring is being replaced (see vco).

**Model bench over its CPU budget** (10 core-minutes at slow, 5 at tt and fast).
Attempt 1 (CML vco, bands n = 14..45): slow 12.2 min wall.
Attempt 2 (Kvco only on bands 0, 7 and the bands used, 20 kicks 7 cycles apart, upward band probe,
700 ns closed run): slow 7.0, tt 3.6, fast 4.6 (exited 1 on /6), then 5.3 core-min (three lock-time
runs; now one for the three ratios).
Attempt 3 (bands n = 12..45, slow 13.2; bands at 0.35 of the top step rate, Kvco alone (no step
back) off /8's band, fm steps from 800 MHz, kicks from 15 ns at 70 then 60 steps a cycle): slow 12.4
(load average 5 to 6), then 7.5; tt 5.6 under load, then 4.6; fast 6.4. Met at tt and slow; not met
at fast.

**Lock bench over its CPU budget at fast** (12 core-minutes a corner; tt 14.6 min wall, then 10.5
and 8.9 core-min, slow 11.4 then 8.6: met).
Attempt 1 (1 µs closed run, CML vco with bands n = 14..45): 735 s (12.25 core-min).
Attempt 2: 700 then 600 ns closed run and an upward band probe instead of the 8-band scan.
Attempt 3 (bands n = 12..45, later phase buffers): 1484 s (24.7 core-min); the 643 ns closed run
took 18.5 min for 29545 points (about 38 ms a point against 15 ms at tt), the 65 ns preset 2.5 min.
The new bias cell's res_iso_pw and diffusion resistors carry diodes that ngspice warns about at
−40 °C; not shown to be the cause.
Attempt 4 (ngspice options on the fast closed deck: itl4, reltol, trtol, klu, vntol, abstol): 10 %
saved at most, and the looser ones moved FB edges by 13 to 18 ps, so none was taken; bypass = 1
stopped the ring. The time step is set by ngspice's accuracy control, not the 25 ps ceiling. Per
simulated ns fast costs 1.35 × tt at no load (the earlier 2.5 × was mostly machine load); the
closed run now lasts the model's settling plus 23 REF cycles (400 to 600 ns) and bands are probed
four to a deck. Not met as far as measured; the figure of the final sign-off run is in the README.

**The bias line's noise was read with its filter bypassed** (model bench, slow, development run on
the CML cells): the deck held FAST = 1, so the line's RC filter was out. With FAST = 0, as in lock,
rj_ps is 48.1 ps instead of 61.1 ps (estimates), the bias line's part 13.4 ps instead of 32.3 ps.
Fixed in benches/loop.py.

**The preset's frequency offset was counted as model error** (lock bench, slow, development run):
the preset left the ring 0.38 % off 800 MHz, which moves FB 38 ps a REF cycle; the model started
from zero offset, so model_err_pct read 18.65 %. Fix: the model starts from the offset measured in
the preset run (printed as preset_offset_pct): 8.05 % replayed on the same trace.

**A development run without a step limit** (`optran` with a 200 µs span on the model bench's deck)
ran 91 CPU-minutes before it was stopped; development runs now carry the same count limits as the
benches.

**Ring decks fell to ngspice's transient operating point** (model bench, signoff, tt, session of
the 15:25 run): on band 0 of the bands deck Newton, dynamic and true gmin and source stepping all
failed, and the deck had spent 21 CPU-minutes on that operating point, unfinished, when it was
stopped. This, more than machine load, timed the model bench out at every corner in the last whole
run. Causes: the divider's TSPC flops have floating nodes while RSTN is high and DCK static, and
each phase buffer's AC-coupled inverter pair and weak keeper sit at their trip points. Fix (bench):
RSTN low in the operating point and released at 1 ns; each buffer's keeper starts latched (`.ic` AP
high, AN low; `ngbench.buffer_start`, lost at the first input edge). Band 1 at tt: about 330 Newton
iterations instead of 2900, 606.777 against 606.674 MHz; the whole-loop deck converges at the
first gmin stepping. The ring itself keeps no `.ic` in the ring and phases benches.

**Model bench over its CPU budget, attempt 4** (CML cells with the CML-input buffers, machine load 5
to 8 on 8 cores): tt 16.2, slow 24.9, fast 19.3 core-minutes against 8 (tt and slow development
runs, fast `signoff sim`), inside the 30-minute limit. The time goes to the ring decks' transients
(gains and bands) and, at slow, the ISF deck (about 8 minutes). Not met.

**Lock bench over its limit at tt, attempt 5** (development run, same load): 40:38 wall and 40.4
core-minutes; the 625 ns closed run took 26,763 points at 72 ms a point (15 ms unloaded in an
earlier session). The transistors settled at 253 ns, while the model's 350 ns sets the run's
length. Not met. A cut not made: end the closed run once the transistors have held lock for 20
cycles (about 120 ns at tt), which needs ngspice's `stop when` and a shared-module change.

**The ISF kicks sampled a quarter of the cycle** (review V4; model bench, slow): they were spaced on
808.9 MHz read in another deck while the ring settled, against 804.8 MHz in the ISF deck, so 20
kicks sat at phases 0.20 to 0.44. Attempt 1, kicks spaced once on the period read before the first
kick (development run 06:49): coverage 0.413, because the period still drifted 0.8 % from 14 to 60
ns. Attempt 2, each kick re-timed at a halt (07:05): ISF rms 58 to 60 rad/pC with every other kick
near zero, since ngspice schedules an altered source's new corners only at a later breakpoint and
some 10 ps kicks fell between time points. Fix: the deck halts half a cycle after each kick,
measures the period on its last four crossings and places the next kick at phase k/20 by a PWL
whose first corner lies after the halt, with a breakpoint source every two cycles; each kick's
charge is checked within 1 %, and a run whose kicks cover less than 0.9 of a cycle (1 less the
largest circular gap) is refused. Coverage now 0.936 at slow.

**The old kicks delivered 0.8 of their stated charge** (model bench): the current was Q/W on a
trapezoid of area I·(W − E), so the ISF and the ring's noise read 20 % low in amplitude. Fix:
Q/(W − E), checked per kick. With both fixes `rj_ps` at slow reads 49.65 ps against 48.16 (an
estimate): ring white 8.56 → 15.25 ps, ring flicker 6.03 → 3.63, vco bias and V-to-I 45.0 → 45.1,
bias line 13.3 (the review's rerun gave ring white 11.6 with the old charge; × 1.25 ≈ 14.5).

**Band frequencies read before the ring settled** (review V4): the band decks read 6 to 13 ns after
the operating point, 0.3 to 0.5 % high. Fix: each band runs 27 ns, is read at 20 to 27 ns and is
refused if it moved more than 0.1 % from the 13 to 20 ns window. A continuous band sweep from one
operating point (bands switched every 15 ns, slow) was no faster to settle (band 4 crept 757.4 →
780.7 MHz over 3 ns windows) and was not kept. The settled bands move `lock_us` by up to 0.27 µs
(tt ÷6 2.427 → 2.677, slow ÷7 2.567 → 2.837 µs, still under 5 µs): replayed on the current RTL, the
new band frequencies alone give the new times, the other parameters alone the old ones.

**The lock run never started where the logic hands over** (review V7): it preset Vd so that the
ring sat within 0.1 % of 800 MHz and placed REF 1 ns after FB. Fix: the run starts with LOOPEN = 0
on the band that the RTL's search keeps (the bench repeats the search on its own ring decks),
LOOPEN rises 0.5 ns after the REF edge at 43 ns and PFDEN one REF cycle later, REF's first edge at
3 ns, no preset; the model starts from the offset measured between LOOPEN and PFDEN and from the
first compare's error, and `model_err_pct` is taken over the largest transistor excursion. Offsets
at the hand-over +1.10 / −2.34 / −0.92 %, first errors −5.6 / −2.0 / −7.2 ns, PERR held 18 / 30 /
35 cycles at tt / slow / fast; every lock row met. A nearest-edge pairing of FB and REF read the
wrong sign beyond half a cycle (tt, FB 5.7 ns ahead read +4.41 ns where the PFD compared −5.68);
FB and REF are now paired by edge count from the run's end.

**Lock and model benches over their CPU share, attempt 7** (signoff sim, -j 1, load 4 to 5,
2026-12-23): model 5.7 / 9.5 / 7.8 CPU-minutes at tt / slow / fast (before 5.0 / 11.4 / 7.3), lock
15.0 / 16.7 / 19.5 (before 15.0 / 16.0 / 23.1 with the preset), against about 5 and 8. The closed
run is 85 % of the lock bench: from the hand-over the phase error needs about 1 µs to settle to a
10 ps span over 20 compares (a tail of 200 to 250 ns near the filter zero), 37 to 53 k time points
against 26 k. Kept: the closed run ends once its last 20 compares sit within ±60 ps and span at
most 10 ps (checked every two REF cycles, 1.6 µs at most), decks include only the kit cells they
use, the fm and ISF runs share one deck, and the gain and fm steps have a margin of 1.1 in place of
1.3 (Kvco within 0.6 %, bw within 0.04 MHz). Not met.

**Lock bench CPU, attempt 8, stopped before it landed** (2026-12-23, development runs only): a
second round aimed at about 9 CPU-minutes a corner by reading `dj_pp_ps` against a cubic trend
with the REF cycle's pattern kept (a settling tail of 60 ps with an 80 ns time constant leaves 7 ps
against a straight line over 100 ns and 0.07 ps against a cubic), so that the run could end before
the 10 ps span; and by halting at REF's edges, which are breakpoints already (halted 1 ns before a
REF edge, the closed run at tt read `dj_pp_ps` up to 0.8 ps above the same run without halts;
both figures are that round's own development runs and were not repeated). It was stopped before its figures were compared at every corner and before a clean-clone run, so
none of it is in the code: the lock bench stays as attempt 7 (run F: 15 to 19 CPU-minutes a
corner, the whole sign-off inside 180 CPU-minutes). Open for a later round.

**PERR's window compared with the phase error, not the pulse** (lock bench, found by reading the
code against run F's waveforms): the pfd deck measures PERR's window on the width of the earlier
UP or DN pulse, which lasts the phase error and the reset pulse, and the plant uses it so, but
the lock figures took a phase error beyond the window itself as "beyond PERR's window" (tt: PERR
still high at a 344 ps error, the bench's acquisition ending at 575 ps). An acquisition whose
largest error lay between the two would have read `perr_at_step` 0. Fix: the window in phase is
the window less the reset pulse. The deck's first settle check also came with 20 compares where
the figures need 22, which would have failed a run that settled at once; it now comes at 22.
In run G (the clean-clone run after both) the PERR figures, the run ends and `model_err_pct`
stood as in run F (errors of 2 to 7 ns at the hand-over); the check's move changed where the
run is halted, and a halt restarts the integration, so `dj_pp_ps` moved 2.07 → 2.12 (tt) and
3.18 → 3.23 ps (fast) and the residue at fast 6.0 → 5.0 ps.

Open (model and lock benches, found by reading the code against run F's logs): Kvco's upper
probe is read 8 to 15 ns into the gain run, in the ring's start-up tail (at slow, band 4's own
run sits 0.21 % above its settled value in that window), and the ISF run's quiet window (3.9 to
10 ns) and the shared-node window (6 to 13 ns) lie in the same tail (the node-noise period at
slow 1237.3 ps against 1246.1 ps over the kicks); not measured how far they move Kvco and the
noise estimate. The lower probe is read 8 to 15 ns after the step to −probe, where the ring's
response of 2.74 ns (tt, band 3, run F) leaves on average about 2 % of the step (an estimate from
that time constant), which pulls Kvco the other way; the two are not measured apart. The lock bench's search takes each band's count as the nearest whole number of
its frequency, where the RTL reads the integer below or above by FB's phase, so near a tie the
two can keep different bands (none of run F's kept bands was near one: counts 32.29 / 31.20 /
31.65); and its band frequencies come from the ring deck, 0.20 to 0.23 % below the whole
macro's open-loop frequency.

**The loop leaves its bandwidth row at the ends of `ring_drift`'s Vd** (model bench, signoff sim
at tt and slow, 2026-12-23; fast not run): the bands used at /6 /7 /8, probed 0.05 V either side
of -0.4 and +0.4 V, give Kvco/f 1.44 to 1.47 /V at -0.4 V and 0.50 to 0.55 /V at +0.4 V at tt
(1.28 to 1.36 and 0.42 to 0.45 at slow), against 0.84 at the calibrated point, while the pump's
current moves 0.1 to 0.5 %, since the present vco's IREP copies a DC unit only. K is 1.60 to 1.71x
(tt) and 1.73 to 1.83x (slow) of the calibrated point's at -0.4 V and 0.57 to 0.60x at +0.4 V,
more than the review's 0.75x to 1.5x, because this ring's Kvco/f is not 1/(Vg + Vd): `bw_mhz`
9.44 to 9.59 MHz at -0.4 V (tt), 2.51 to 2.66 MHz at +0.4 V (slow), PM 49.2 deg at slow, -0.4 V,
/6. Cause: IREP without the V-to-I share (review W1). Fix: the vco's redesign, whose IREP copies
the whole unit; until then they stand in `signoff/pending` as the project rows `loop_bandwidth_vd_ends` and `phase_margin_vd_ends` (figures `bw_end_mhz`, `pm_end_deg`), so that the specification rows keep judging the calibrated point. On the bench: the first probe
schedule held each level 15 ns and read its last 7 ns; after the jump from +0.35 to -0.35 V the
ring at slow still moved 3 % a cycle (band 2, 746 to 496 MHz in four cycles) and the bench refused
the run, and at tt it had read Kvco/f at -0.4 V 10 % high (1.60 against 1.44 /V, K 1.91x against
1.71x). Levels are now held 22 ns (37 ns after the jump) and read over 10 ns.

**A seeded PWL noise source is too slow for a long run** (a development deck of eight 3.7 µs
PWL voltage sources of 120 000 corners each into resistors, nothing else): 442 s of analysis, where
the same deck with `trrandom` sources took 0.4 s for 0.4 µs (about 0.46 against 0.004 ms a time
point), so the cost lies in the long PWLs. Fix: `trrandom` held sources, seeded by `setseed N` in the control script.
Type 1 is uniform (held samples of rms 0.576 for a value of 1); type 2 is the Gaussian (0.996, the
samples of two sources correlated by 0.006). Two `.option seed` lines draw a warning and the first
is kept; `setseed` gave the same samples as `.options seed` and holds whatever the header sets.

**The noise check's runs stopped at 1 ns** (`benches/ring_noise.py`, slow, band 4, noisy and quiet
runs alike): "Timestep too small; time = 1e-09, timestep = 7.8125e-24" in a diode of the bias
cell. The noise sources' 31.25 ps holds put a breakpoint on 1 ns, where RSTN's PWL has its corner.
Fix: the holds start 0.37 of a hold late.

## control logic

Logic bench (tb/run_logic.py), model/corners/tt.json unless named.

**LOCK one cycle ahead of STATE.** The detector's flag rose at the REF edge where the sequencer was
still in acquire, so STATUS could read LOCK = 1 with STATE = 3 for one cycle (every lock case). Fix:
LOCK is the detector's flag gated by the locked state, one REF cycle later.

**Override band glitched to 4 on a relock** (band_override case): one cycle of search with B = 4
before the loop closed on the written band. Fix: every path that loads the first trial band loads
the override band when OVERRIDE = 1.

**FAST low during the no-FB retry** (fb_dead case): with EN low for the retry, FAST was 0, so the
ring line discharged through the filter rather than the bypass. Fix: FAST = 1 in the retry state
too, so the line starts as at a cold start.

**The bench lost every second FB edge.** The harness lowered FB at the next event after a rise; when
that was the next FB rise, fall and rise fell in one time step and Icarus saw no edge, so every band
counted low and the search ended on band 7. Fix: an FB fall is put half-way between two rises that
no other event separates.

**The bench cost 3 s a case in imports**: one simulation a case paid the embedded interpreter's
scipy import (3.7 s, 0.7 s in a plain python3) 29 times, 132 s CPU. Fix: the reset case runs alone
(every register starts unknown), the other 28 share one simulation, each from its own RSTN: 13 to
17 s CPU in all.

**The holdover check on Vd read the filter's own settling**: Vd moved 62 mV from 20 ns after PFDEN
fell, as R3 and C1 share charge with C2 over about 12 ns. Fix: the check starts 100 ns after PFDEN
falls (0.1 mV then). Before the watchdog acts (7 FB edges) the PFD holds DN and Vd falls about
150 mV: that is the plan's 4-FB-cycle rule with its synchroniser.

**Loops that never locked or relocked** (11 checks in lock_tt_7, lock_fast_6, lock_fast_7, ref_lost,
kick_6, perr_held, band_override): the plant's event bug (model and lock bench, first note); 30 of
30 cases pass with its fix.

**The /8 lock-time test expects band 2** (tests/test_logic_locktime.py, test_typical_divide_by_8):
model/corners/tt.json now holds the model bench's measurement, where the search keeps band 1
(784 MHz at Vd = 0), so the test failed in CI on a measurement it had not chosen. Fix: the test
runs on the fixed parameter file tests/cases/model_plant.json (written by tests/cases/make_cases.py),
whose band 2 sits 4 % above 800 MHz.

**Logic case `slip_railed` lost its premise with the new tt.json** (logic bench, after the model
bench's corner files were regenerated): band 3 now sits at 807.9 MHz, 9 mV of Vd from 800 MHz, so
the case's 20 mV op-amp limit no longer railed the loop; it locked and four checks missed. Fix, as
for `no_band_low`: the case scales the bands so that the band nearest 800 MHz sits 6 % above it
(about 50 mV away) whatever the band plan; `no_band_high` likewise puts band 0 at 150 % of 600 MHz.
failures 0, x_outputs 0.

**A one-pulse REF gap while locked started a search** (review V1; logic bench, FB jittered ±100 ps
around REF): the FB − REF count sampled on REF's rising edge is ambiguous by one edge with FB that
close to REF, so the gap's extra FB edge reached the slip threshold of 2 in 3 of 5 trials, and with
FB fixed 0.3 ns late it left a permanent +1 for the next glitch. Fix: FB's Gray count is sampled on
REF's falling edge, half a cycle from FB's edges in lock, so each interval counts exactly; two or
more FB edges in an interval with PERR clear on the 4 edges before it is a REF gap (LOCK kept,
REFLOST set once PERR has been clear for 8 cycles, the difference re-zeroed, no search, no relock).
Cases `gap_1`, `gap_2`, `gap_4`, `gap_5`, `gap_3_late`, `gap_1_slow`, `gap_2_fast`, `gap_twice`,
`gap_late`, `slip_jitter` pass; the committed RTL before the fix missed 24 of their checks.

**Re-zeroing the difference once on a gap was not enough** (plant runs at tt): after a missing REF
pulse the PFD pairs REF's return with the FB edge before it and drives DN for several cycles, so
the loop gives back one FB cycle, an interval with no FB edge about three intervals later, with
PERR up. Fix: until PERR has been clear for 8 cycles the difference may fall to −1 once; any other
step is a slip.

**PERR before the interval does not tell a sudden large frequency step from a gap** (worked by
hand for the `slip` case's 1.5 × step, not run): PERR rises in the same interval as the first
double count. Fix: REFLOST sets only once PERR has stayed clear for 8 cycles, and a further count
step inside that window is a slip (LOL); `slip_jitter` gives LOL with REFLOST 0, and a scratch sweep
of steps of 0.5 to 0.85 and 1.15 to 2.0 never set REFLOST.

**Gaps of 3 and 4 pulses may hold over** (logic bench): whether the watchdog's synchroniser sees
REF back by the 7th FB edge depends on where FB sits against REF, so `gap_4` holds over with its
seed; 1 and 2 always ride through, 5 and more always hold over. Kept: a watchdog two FB edges
later would ride through every gap up to 4 but let Vd move further before the hold on a real REF
loss. Open: riding through still runs the ring up to 19 % (tt) and 21 % (fast) slow for a few REF
cycles with OE high, while the loop gives the cycle back.

**Three recovered losses far apart ended in FAIL** (review V2; case `relock_spread`, three slips each
after more than 41 µs locked): the relock count cleared only on RESTART or EN = 0. Fix: it clears
once the loop has held LOCK for 4096 REF cycles (41 µs); `relock_spread` passes, `relock_cap` (losses
in a row) still ends in FAIL with CAUSE = 0.

**The logic bench's CPU doubled** with the new cases: 41 cases, 36,559 REF periods, 32 CPU-s (30
cases and 12.7 s before), of which `relock_spread` is 11.6 s; the mid-period REF fall costs one more
Icarus timer a period (about 21 % a period).

**A REF gap at 20 % duty read as a slip** (logic bench, development runs in a copy of the bench
with REF's duty set, 2026-12-23): the FB count is sampled on REF's falling edge, 2 ns after its
rise at 20 % duty, inside the loop's swing while it gives back the missing cycle, so the
difference reached −2: LOL, a search and a relock, REFLOST not set (11 of 50 runs at /8 over
tt, slow and fast with 1 or 2 pulses; 2 of 58 at 22 %; none at 25 to 80 %). The datasheet had
allowed 20 to 80 %. Fix: REF's duty is 25 to 80 %, and the logic bench holds gaps at both ends
(`gap_1_duty25`, `gap_2_duty25`, `gap_1_duty80`, `gap_2_duty80`); `gap_late` at 20 % misses, as
a development run of the case showed again. Also found there and written into rtl/README and the
datasheet, not changed: a second gap within about 50 REF cycles of the first is not told from a
slip (two pulses give LOL without REFLOST), and a holdover drops LOCK and so restarts the relock
count's clear time (three slips 61 µs apart with a 6-pulse REF dropout every 30 µs ended in FAIL).

## bias

**Runs aborted on multi-finger devices.** nfet W=4 nf=2 L=1 stopped ngspice with "Dsub negative":
without `wnflag=1` ngspice picks the model bin by total width and evaluates each finger at W/nf.
Fix: every deck sets `.options wnflag=1`.

**Slow first settle.** A 40 µA NB_VI branch with 5.4 pF and a W=64 mirror settled in 220 ns at tt and
297 ns at ss, still drifting when FAST fell; 2.2 pF of PMOS gate made a 45 ns tail in the core's loop.
Fix: a 20 µA branch, 2.7 pF and 196 kΩ (172 ns at tt, 212 ns at ss).

**Reference current 14 % low.** R1 sized by the square law gave 8.6 µA; the core runs in moderate
inversion with body effect. Fix: R1 = 8.7 kΩ.

**The ring bias line slewed at start.** The first NB_VI branch, 20 µA into a 12-unit line diode,
slewed the 4.6 pF line and took 235 ns alone. Fix: MR7 40 µA into 24 units, RF 196 kΩ with the vco's
gate load and no MC1 (ring decks st_*): within 0.3 % of final 200 ns after EN at tt, slow and fast,
−0.2 % step when FAST falls.

## pfd

**PERR stuck.** Latches with weak keepers could not be written by the OR gate through a pass gate.
Fix: a static master-slave flop with gated feedback, cleared by EN through a NAND keeper.

**Lock pulses swallowed by the PERR window.** A symmetric long-L delay chain filtered out 200 ps
pulses, so no sampling edge came and PERR kept its old value. Fix: the first stage stretches the pulse
(fast fall, slow rise), the second delays its start.

**Reset pulses of 355 ps.** Reset through an inverter and two NANDs was too slow. Fix: an OAI21 from
the Q-bar nodes (207 ps at tt).

**UP to UPB skew of 34 ps.** The transmission gate was faster than the loaded Q inverter. Fix: Q
inverter resized against the gate (4 ps at tt, 9.4 ps at ss).

**Identical receivers differing by 10 ps.** REF's 100 ps ramp and FB's 40 ps edge met the same
threshold at different delays. Fix, in part: a low-threshold first stage; 7 ps remain, so FB's driver
edge should match REF's.

**PFD drivers too weak for the new pump** (pfdcp, tt, first run): the output drivers (W=2.52/1.26)
reached only 1.47 V in a 160 ps pulse on the pump's switch gates; the net charge per cycle grew
4 × faster than 2 Icp per ps of offset and was not linear. Fix: output inverters W=6/2.4 (P 2.5 × N,
equal edges).

**Reset pulse 128 ps at ff** (dev_pfd, at VDD/2 on UP with the pump as load; first-cut sizes), below
150 ps. Fix: the resizing for the static phase error below (189 / 239 / 155 ps at tt / ss / ff after
the skew repair).

**The divider's count phase moved between the two pfdcp runs** (tt: FB 1.23 ns late in the second
run, spe −378 ps): RSTN rose 90 ps before a falling clock edge at the divider. Fix: RSTN midway
between clock edges, and the bench fails when FB is not where the first run put it.

**One FB edge in the first pfdcp run's window** after the ring's divider changed (its first FB
period after reset is irregular). Fix: the first run covers 5 to 40 ns and uses its last two edges.

**Static phase error missed at slow and fast** (pfdcp, signoff, 12 samples by the row; −40..40 ps,
3σ).
Attempt 1 (pump CM gain 4, PFD drivers W=6/3): tt [−28.6, 22.5] ps met; slow [−46.2, 30.3] (σ 12.7,
one sample outside) and fast [−720, 672] missed (fast: the pump, see cp and lfrc).
Attempt 2 (pump repaired): fast [−37.5, 31.4] (σ 11.5), met barely. With one block at a time free of
mismatch (fast, development runs) σ fell from 14.2 to 3.4 ps with the PFD free; inside it the Q
inverter, TG and output inverters gave 10.2 ps. An extra buffer stage per output was worse (16.8).
Attempt 3 (Q inverter 4/2, TG 2.5/2.5, output N 4, reset pull-up 4, RSTB N 1.4): tt [−24.2, 14.2],
slow [−37.1, 15.4], fast [−19.8, 13.4]: met.
Attempt 4 (receiver N W=3 against the REF/FB edge-rate offset, nominal slow −10.2 → −4.7 ps): tt
[−21.1, 18.9], slow [−31.8, 22.2], fast [−16.8, 17.5]: met at every corner.
Attempt 5 (the skew repair below, reset pair W=3.9): met at every corner, 3σ ranges tt [−18.9, 18.1]
(σ 6.2), slow [−29.7, 21.5] (σ 8.5), fast [−12.8, 14.2] ps (σ 4.5); pfdcp, signoff, 12 samples each.

**UP to UPB skew over the plan's 10 ps after attempt 4**: −11.6 ps (tt) and −17.7 ps (ff) at the
falling edge. Fix: output inverters P 6 / N 2.4, Q inverter P 5 / N 1.6, reset pair W=3.5, RSTB N
2.5: −0.4/−2.2 (tt), −4.3/+7.0 (ss), −2.9/−3.9 ps (ff).

**PFD reset pulse at fast with a 40 ps offset** (dev_pfd, ff, new case `later40_ps`): aligned, the
reset pulse is 157 to 243 ps over the corners, inside the plan's 150 to 250 ps; with REF 40 ps ahead
the later pulse is 137 ps at ff, because with one flop already set the reset NOR's series PMOS pair
has its inner node at VDD and responds about 20 ps sooner. No dead zone follows: the pump is linear
from 125 ps and pfdcp's gain near lock is 1.37 to 1.57 at fast. Recorded, not changed.

**Static phase error bench CPU** (pfdcp, signoff sim at tt, slow and fast, 2026-12-22 23:13 to
23:44, load 5 to 6): breakpoint-guided steps (15 ps from 50 ps before to 1000 ps after each edge,
100 ps elsewhere) took 8.5 / 9.1 / 12.7 core-minutes against 5, and at slow sample 1 read 12.05 ps
against 13.33 from a 5 ps run (the 10 ps bench 13.94), gain ratio 2.07 against 1.98. Saving about 9
core-minutes over three corners for a less converged slow corner, it was not kept: the bench stays
at 10 ps everywhere (itself 0.6 to 1.8 ps off a 5 ps run: fast sample 8 2.92 against 4.68 ps, inside
the ±40 ps row's margin). KLU stopped once on "timestep too small". Not met.

**FB's second load was in no bench** (review V3): the divider drove FB with a W = 1.26 / 0.63 µm
pair that was also the logic's FB clock. Fix: a clock buffer at the divider with one branch to the
PFD (FB) and one to the logic (FBL), which every sign-off bench loads with one kit flip-flop's
clock pin and a 30 fF route estimate (the development deck `dev_div.spice` with 30 fF alone). `static_phase_error` after it (pfdcp, 12 samples, 2026-12-23): −25.0..
+18.9 / −34.6..+26.7 / −21.5..+14.1 ps at tt / slow / fast (−18.9..18.1 / −29.7..21.5 / −12.8..14.2
before), met, partly from the new devices' mismatch draws. With the logic branch at 0, 30 and 60 fF
(`PFDCP_FBL_ROUTE_FF`, development runs) no sample's `spe_ps` moved by more than 0.76 ps (tt), 0.52
(slow), 0.64 (fast), within the bench's own resolution; FB's edge at the PFD pin moved −2.1, −3.2
and −1.4 ps from 0 to 60 fF (−22 and −31 ps at tt and slow before the buffer). Open: the logic
clocks about 36 flip-flops on FB (the count, its synchronisers and the watchdog), about 64 fF of
clock pins at tt before route, more than the branch was benched with; the datasheet asks the
logic's synthesis to drive them through a clock buffer or tree from FBL.

**pfdcp bench CPU, attempt 6** (signoff sim, -j 1, 12 samples, load 2 to 6, 2026-12-23): 412 / 463
/ 468 CPU-s at tt / slow / fast before and 360 / 349 / 302 after; side by side at load 2 to 3, 24 %
(tt, slow) and 15 % (fast) less a sample. Kept: KLU with a sparse fallback, a find deck of two REF
periods, the loop enabled a REF cycle earlier, the offsets deck ended 50 ps after its last quiet
window; `spe_ps` within 0.006 ps a sample. Not kept: device bypass (tt sample 1 moved from −5.37 to
−12.27 ps), looser tolerances (0.5 to 3 % fewer iterations: the 3.45 iterations a point are not set
by them), a 20 ps step (−5.37 → −6.31 ps), a reduced kit include, dropping the warm cycle and a
shorter last quiet window (both moved `gain_ratio` and `c2_over_c1`). Not met against 3 CPU-minutes
a corner. Open: the find deck has fewer instances before `xdiv`, so its divider draws other
mismatch (MF5's delvto +5.4 mV there, −17.0 mV in the offsets deck) and FB lands 0.3 to 33 ps off
the plan; the fit uses the measured offsets.

**The static phase error extrapolated past the offsets sampled** (pfdcp, run F, found by reading
its logs): with FB 33 ps off the plan, slow sample 5 sampled −7.0 to +73.0 ps and its line crossed
zero at −18.8 ps, 11.9 ps outside them (slow sample 12 by 0.6 ps), and nothing checked it. Fix: an
offsets run whose zero lies outside the offsets sampled is made again with REF moved by FB's mean
shift (the same deck, so the same draws), and a zero still outside them is refused. Slow sample 5
(signoff sim, 5 samples, 2026-12-23): offsets −40.0 to +40.1 ps on the second run, `spe_ps`
−16.87 against −18.82 ps; samples 1 to 4 unchanged. Run G: slow samples 5 and 12 re-run (−16.87
and +18.29 ps against −18.82 and +16.77), slow's 3σ range −34.5..27.1 ps (−34.6..26.7 in run F),
no other sample re-run, met.

**The PFD and pump moved 1.4 to 1.7 times the DC current's charge near lock** (model bench, pfd
deck with the near-lock cycles, signoff sim, 2026-12-24: 1.68 at tt, 1.64 at fast; the static
phase error bench's `gain_ratio` 1.38 to 1.80 over its samples in run J), so the loop ran at 8.0 to
11.0 MHz in lock while the model, on the DC current, gave 4.7 to 6.6. Cause, from development
decks of the PFD on the pump with its outputs held at VDD/2 (tt): the reset reached the flop that
set later while its QB node was still falling (set stack of three NMOS at W=1.26, QB loaded by the
reset NOR's W=3.9 series PMOS: the later QB at 0.33 V when RSTB fell, the earlier at 0 V, with FB
200 ps late), so that flop's latency was up to 32 ps shorter; the later pulse ended sooner than
the earlier one and shortened by up to 48 ps as the offset grew. The pump adds a little: ideal pulses with the same timing read
1.02 with 30 ps edges and 1.07 with 80 ps edges. Attempts on copies of the netlist (ratio of the
charge's slope at ±40 ps to its slope at 1 to 2 ns, tt): set stack W=3 and W=5, 1.33 and 1.26; W=5
with two inverters before RSTB, 1.09 but a 324 ps reset pulse (plan: 150 to 250 ps); reset
devices on the output paths as well, 1.11 with UP/UPB skew 17 ps; RST from a NAND of Q and QD (a
driven node) with the set stack at W=3, 1.04 but skew −22 ps; the pump's P switches at W=2 to 4,
L=0.15, 1.08 to 1.10 (not kept). Fix: set stack W=3; RST = NAND(NAND(Q, QD), EN) in place of the
NOR of QB and QDB; RSTB also pulls the UP inverter's input high and RST pulls Q low, so the outputs
answer the reset a short, equal time after it; the Q inverter's P at W=7 to match the TG (skews
within 4.2 ps, dev_pfd at tt, ss, ff); the first NAND at 1.5/0.75 so that the reset pulse stays
195 / 243 / 154 ps at tt / ss / ff. The ratio is now 1.105 / 1.118 / 1.102 (model bench, signoff
sim), and the model takes the gain near lock. The PERR window moved from 555 / 740 / 421 to
493 / 665 / 351 ps (mean of UP and DN; UP's 49 ps below DN's at tt and fast): PERR's gate reads QB
and QDB, whose timing against UP and DN changed. Lock pulses stay under half of it. The lock bench's model takes the same gain;
its `model_agreement` over the hand-over's excursion moved from 4.70 / 5.32 / 6.47 to 7.19 / 13.65
/ 7.80 % (signoff sim), since the acquisition's long pulses see the DC current.

## opamp

**Output CM 17 mV high.** The W=16 input pair left its L=1 tail 0.17 V, inside the mirror's knee.
Fix: input pair W=48 (tail 0.25 V) and a CMFB pair at matched current density.

**CM step overshot 15 %.** The CMFB gate loaded the sense node, putting a pole below its zero. Fix:
smaller CMFB gate and 50 kΩ from the sense node to VCM, which halves the CM loop gain.

**Mirror ratios off with nf.** nfet W=8 nf=4 gives 5.5 % more than four W=2 units, and the PMOS
ratio was 15 % off, for 10 to 52 mV of CM error. Fix: ratioed devices are repeated unit instances.

**A dead operating point.** With the inputs tied to the outputs (follower while LOOPEN = 0), an
all-off state near 0 V was a valid solution and ngspice found it at 1.71 V. Fix: keep-alive devices on
VCM beside the input pair.

**Phase margin 56° in the loop and 40° as a follower.** Fix: second-stage L = 0.35, Rz about
3.9 kΩ, smaller input pair (85° and 68°).

**Output CM 2.8 mV (tt) and 5.8 mV (ss) above VCM** (CM after the LOOPEN release, real bias cell).
Cause: the 50 kΩ sense resistor halved the CM loop gain, and load and output devices ran at unequal
current densities, so AP sat 14 to 30 mV from CMC. Fix: units of one size at one density (loads
8 × W=2 L=0.5 at 5 µA, output 16, CMFB diode 2), CMFB pair at the input pair's density, no sense
resistor, bypass capacitors on the sense for the CM loop's phase: −0.05 to −0.13 mV as a follower,
−0.06 to 0.00 mV cycle-averaged under the burst (tt, ss, ff).

**Virtual grounds moved +80/−150 mV at 30 µA** with a 40 µA tail: the input pair left its linear
range, and the CM error reached −15 mV at 3 × Icp. Fix: tail 80 µA, Miller 0.4 pF (loop crossover
260 to 370 MHz, PM 63 to 65° with the network).

**res_xhigh_po stopped the fast corner** (cpfilter, fast): its behavioural body resistor (a power of
the voltage) overflowed in gmin stepping of the imax sweep's operating point ("2.4e176 out of range
for ^"). Fix: res_high_po W=0.35 L=160, 150 kΩ, in the CM sense.

## cp and lfrc

**Pump CM loop ran away.** The correction pair's tail was copied from its own control node, so an
upward CM error raised the NMOS currents without limit; a 55 mV CM kick dropped the dump node to
0.15 V. Fix: the tail comes from a separate 0.4 × Icp reference, and the dump follower's tail is
1.2 × Icp.

**Cascode bias too strong.** The first cascode-gate diodes left the PMOS sources 0.03 V above
saturation. Fix: PMOS bias diode W=1 L=1, NMOS bias diodes L=3 (0.06 V or more from 5 to 40 µA).

**CM loop offset at 40 µA.** The sense-side drains sat 0.23 V from the reference side, leaving the
NMOS currents 2.5 % low. Fix: wider load diodes and L=1 sense devices (0.6 to 1.4 % left).

**PMOS steering switches barely on.** The PMOS threshold is about 1.0 V at tt, so with the well at
VDD a switch passing 0.9 V hardly conducts. Fix: each PMOS pair's well is tied to its shared source.

**Regular PMOS left no headroom.** pfet_01v8 at L = 2 to 4 needs Vsg 1.29 V (tt) to 1.38 V (ss,
−40 °C) at 10 µA, leaving 0.33 V for the vco's IREP sink at 1.71 V, and its switches with 0.9 V at
the source dropped 0.25 V at 20 µA (ss, −40 °C). Fix: pfet_01v8_lvt mirrors and switches, no
cascodes; output mirrors' Vds 0.82 V at 2 × Icp (dev_cp, ss, 1.71 V, −40 °C).

**CMFB halves at unequal drains.** The sense half drained into a PMOS diode at 1.0 V and the
reference half into NREF at 0.76 V; the lvt L=1 pair currents differed 7 %, a parked P/N imbalance
of 4.6 % (tt) and 6.9 % (ff), and the virtual-ground CM settled 2.5 mV low under the burst with a
500 ns time constant. Fix: both halves on equal PMOS diodes, the reference half turned through an
NMOS diode at NREF's density, N reference one unit (gain 4): −0.57 / −0.44 / −0.87 mV
(tt / ss / ff), 100 ns. The gain of 4 was undone in the next note.

**Short UP pulses lost charge**: 125 ps gave 0.90 (tt) and 0.86 (ss) of linear with W=4/W=2
switches. With complementary drives crossing at mid-rail both switches of a pair are nearly off at
the crossing and the mirror drain bumps. Fix: W=8 P and W=4 N switches: 0.98 / 0.95 / 1.03
(tt / ss / ff).

**Pump CM loop swamped under mismatch at fast** (pfdcp, signoff, fast, 12 samples): spe_ps −720 to
+670 ps. The op-amp's CM offset under mismatch (σ 4.9 mV) left INP/INN 15 mV off VCM at the
hand-over; the CMFB (gain 4, W=4 L=1 pair) then unbalanced P and N by several µA, more than the
10 µA dump follower takes: DUMP fell 35 to 70 mV and charge sharing at each switching event swamped
the pulses. Fix: N reference 1:1 to the sinks, CMFB tail IREP/4 with W=8 L=2 pairs, dump follower
tail 2 × IREP with W=16 pairs (fast [−37.5, 31.4] ps).

**Short pulses lose charge at the slow-cold crossing** (cpfilter, `signoff sim ... cpfilter --corner
slow --at temp=-40`, ss, 1.71 V, −40 °C; a crossing, not a sign-off corner): `min_pulse_ps` 200
(0.872 of linear at 150 ps) and `imax_ratio` 1.97, both missed there; the three corners are met.
Cause of the pulse loss: the PMOS switches' wells sit on their sources, and the falling UPB couples
into the mirror drain, which drops below the virtual ground while both switches are off and must be
refilled before charge flows (P side 0.69 of the ideal charge, N side 0.99). Attempt: wells on VDD
at switch widths 8, 12 and 16; this met 150 ps at the crossing but broke symmetry at tt (2.63 %) and
the minimum pulse at slow (over-delivery, 1.147 of linear at 150 ps, 200 ps, symmetry 4.19 %), so it
was reverted. Open: separate, overlapping drives for the P and N switch pairs from the PFD are the
likely fix. The headroom miss at the crossing (the virtual-ground CM still rising at the end of the
burst, +4.4 to +4.9 mV at 2.25 × IREP) has no cause found yet.

**The pump's own CMFB sits 1.9 to 2.8 mV off VCM** (cpfilter `ground_cm_mv` at tt, slow, fast): a
current mismatch between the reference leg and the output mirrors, sinks exceeding sources by
1.83 % at tt with the pump parked, which the CMFB removes at about 1.2 mV a %. Inside the headroom
row's 0.5 % window at every corner; the op-amp's CMFB (the T6 figure) is −0.08 to −0.10 mV. Not
repaired: the fix would hold the reference leg's drains at the output mirrors' voltage.

**`handover_mv` cannot fail as benched** (cpfilter, every corner): the bench is nominal and the
circuit symmetric, so Vd stays 0 by construction (0 to 2e-10 mV). In a development run of 12
mismatch instances at tt the step is at most 0.026 mV, with the op-amp's output CM spread σ 6.2 mV
(worst −13.2 mV). The row stands as the plan defines it; the mismatch case is a development run.

**The virtual grounds' common mode ran down in lock** (vground bench, project rows
`ground_cm_rest` and `ground_cm_gain`, signoff sim, 2026-12-24). With REF and FB in phase, the
pump's common-mode loop steered only its N sinks, which reach INP and INN while UP or DN is on,
about 2 % of each REF cycle. Between pulses the virtual grounds float on C1 and C2, and each
cycle left them short of charge: at fast the N sink took its 2.3 fC from INP in the reset pulse
while the P source's switch moved almost nothing (0.05 fC out of INP over the cycle), because its
mirror drain, pulled below the virtual ground by the switch's gate edge, takes back what the pulse
gave (development deck, 10 ps steps). The common mode fell 9.2 / 6.2 / 14.9 mV/µs at VCM and came to rest at
−137.7 / −82.2 / −405.5 mV at tt / slow / fast, where at fast the gain against phase error was
0.763 of its value at VCM. No bench had seen it: each read its figures within about 1.6 µs of
LOOPEN, and `ground_cm_mv` is read with the pump parked or over a short burst. Fix (attempt 1,
kept): an always-on common-mode hold in `cp`. A weak-inversion lvt pair compares SENP and SENN
with VCM on a tail of about IREP/16 and drives a P source and an N sink on each of INP and INN,
about 0.5 µA each at balance, L = 20 µm for current matching (σ about 0.6 % a device at 400 nA in a
40-instance development run). Rest −12.4 / −12.8 / −13.2 mV, gain ratio 0.996 / 0.994 / 0.996;
at the crossings ss, 1.71 V, −40 °C −6.0 mV and ff, 1.71 V, 105 °C −8.5 mV. The static phase
error narrowed to −20.2..16.3 / −29.5..24.4 / −16.5..10.8 ps (12 samples), and the hold's noise,
counted in full by the model bench, moved the pump's share of `rj_ps` at slow from 0.8 to 1.08
ps. The bench's own steps: 50 ps read the drift at −0.3 V at fast about four times too fast and
20 ps 1.5 times, while 10 and 5 ps agree, so it steps at 10 ps. Its IREP is pfdcp's replica,
1.16 to 1.19 times the vco's own IREP (19.3 / 14.9 / 24.3 against 16.4 / 12.8 / 20.4 µA), the harsher
case for the hold.

## vco

**Ring at L = 0.3 too slow.** With 15 fF a node it topped out near 590 MHz. Fix: ring inverters
and latches at L = 0.15; the starving sources stay long (PMOS 0.3, NMOS 0.6).

**Ring latched.** A cross-coupled latch a quarter of the main inverter let the ring settle into a
static state. Fix: latch at 0.4 of the main inverter; the ring starts by itself from the operating
point.

**Mirrors on bad model bins.** NB_VI mirrors of W between 3 and 7 µm at L = 1 aborted or gave
26.5 µA for 30. Fix: every mirror is built of W=2 L=1 units, the reference's own bin.

**V-to-I input pair out of headroom.** The PMOS summing diode sits at 0.55 to 0.75 V, so drains tied
there went triode at VCP = 1.15 V. Fix: both drains fold into wide PMOS diodes near 0.82 V and are
mirrored back as I1 − I2, which also cancels the tails (Gm = 2/Rdeg).

**Bands compressed.** With the starving sources at 7× the summing diode, band steps ran from 40 %
down to 5.5 %. Fix, in part: sources at 6.5×, larger inverters; steps still run from 32 % to 6 %,
because frequency rises more slowly than current at the top (about I^0.55 at code 7).

**Current-starved inverter ring too slow at ss** (ring deck cco.spice, ss): a current-fed
pseudo-differential inverter ring with the phase-buffer loads of the time gave 744 MHz at 400 µA
(VR = 1.32 V), against the slow top of 1780 MHz (U4). Fix: four differential CML stages (NMOS pair
and PMOS triode loads W=4 L=0.15, a tail each), the swing held at Vsw = R_sw · I_sw below VDD by a
replica half-stage and OTA: 1.9 GHz at 200 µA a stage at ss. A pair with a tail has CM gain below 1,
so no latched DC state exists (T5), and f ~ I_tail / (C · Vsw) follows the bias, not VDD.

**Band switching kicked the filtered line** (ring deck t1_cas, tt): with plain drain switches the
unit drains jumped between 0.3 and 1.1 V as bands changed, and their Cgd charge moved NB_VI by 23 mV
(about 40 % of current), with the filter's 1 µs recovery. Fix: steering pairs over a cascode (W=1
L=0.15 on VCG), so each unit drain stays at 0.27 V in either state; NB_VI moves under 1 mV over a
full sweep.

**Tail capacitance compressed f(I)** (ring deck t1, tt): with the whole DAC on the tail node, f grew
as I^0.75. Fix: the steering switches, then the cascodes, isolate the units: I^0.8 to I^0.9.

**Replica loop oscillated at 450 MHz** (ring deck nd_a, tt; OTA tail 10 units, CPL 0.1 pF): VREP
swung 0.27 V p-p and the period moved ±9 % cycle to cycle; the model bench's ring deck read 1070 to
1246 MHz on band 3 at tt, and 678 to 754 MHz with the amplitude moving between 0.2 and 0.44 V on
band 0 at slow. An AC run at the balanced operating point showed only 3 dB of peaking. Fix: OTA 5
units, CPL 0.2 pF (steady to 0.1 %); then OTA 10 units for slew, CPL 0.4 pF with RZ 3.8 kΩ in series
(without RZ a band step rang ±2 % for 8 ns). The model bench refuses a window spread over 3 %.

**Bottom band too high at fast** (ring bench and model bench, fast, bands n = 14..45): band 0 sat at
845 MHz at Vd = 0 (833 MHz in the model bench), so 600 MHz needed |Vd| = 0.395 V against the drift
row's 0.4 V; the search found no band in reach for /6 (exit 1), and with band 0 at every ratio K
grew as 1/N (bw 8.07 / 9.46 MHz at /7 /6, row 8 MHz). Fix: bands n = 12, 15, 18, 21, 25, 30, 37, 45:
fast 451.8 to 3217 MHz, drift 0.247 V (ring, signoff); bw 5.90..7.87 MHz (model).

**Large current steps stop the ring** (ring deck c_tt, tt): from band 7 at Vd = 0 to band 0 at
−0.4 V (5.5 × less current) the swing collapses before the replica OTA follows (VPL slews 0.35 V in
10 ns), the differential state decays to exact symmetry and the ring restarts slowly. Benches step
codes in order, and a search moves by at most two bands. Open (a start kick is one answer).

**Pushing over 0.3 %/% VDD** (ring bench; worst of bands 0 to 2, tt / slow / fast).
Attempt 1 (the first loop): 0.75 %/%.
Attempt 2 (bands n = 14..45): 0.386 / 0.297 / 0.496.
Attempt 3 (n = 12..45): 0.388 / 0.364 / 0.494. Split at tt (band 1, Vd = 0, one supply moved
1.71 → 1.89 V): vco −0.21, bias +0.12, the eight first-cut phbufs and div +0.42 %/% (their input
capacitance follows their supply). The ring's own part meets it; with those loads, not met.

**Kvco/f not the same within ±10 % on all bands and corners** (ring bench, tt / slow / fast).
Attempt 1 (beta = 0.5): 0.61 to 0.70 /V at tt.
Attempt 2 (beta = 0.6, Rdeg L = 49): 0.75–0.88, 0.69–0.81, 0.82–0.95 /V.
Attempt 3 (RZ, n = 12..45): 0.79–0.91, 0.76–0.85, 0.85–0.97 /V: ±7 % within a corner, ±12 % across.
The top bands compress (f ~ I^0.8 near the ring's speed limit) and fast runs higher. Not met across
corners.

**The CML ring's own quadrature spacing is about 6 ps rms** (phases bench, tt, 4 mismatch samples,
first-cut phbuf loads, 800 MHz): spacing errors at the differential zero crossings of S1 and S3,
worst of four 19.2, 29.9, −8.1, −8.7 ps, against σ 1.8 ps a spacing for ring and buffers together.
Cause: at 800 MHz the stages swing only 0.45 V, so the differential slope at the crossing is
2.3 mV/ps, and a W=4 L=0.15 pair's offset of about 10 mV is about 4 ps a stage; no affordable area
fixes a factor of 5 (a 1.0 V swing with W=8 L=0.3 pairs, estimated only, gives about 1.7 ps at about
3 × the tail current, vco about 5.5 mW against 3.5 mW). Not met. The CML stages are being replaced
by a near-rail current-starved ring, which keeps the band DAC, V-to-I, IREP, bias and divider.

**The near-rail current-starved ring, tried and not kept** (a later attempt at the CML ring's
quadrature and jitter misses; cells/draw/vco.py and bias.py of that attempt, development decks and
one ring bench run; schematic). The CML stages were replaced by four current-starved stages: one
band DAC (n = 12 to 45 units) into a PMOS diode VBP; a head PMOS (3× the DAC current) and a tail
NMOS (3×, through a diode VBN) a stage; two main inverters (P 9/0.2, N 4.5/0.2) and a weak
cross-coupled pair (P 1.5/0.15, N 0.75/0.15) between them; the bias line NB_VI filtered at 8.7 kHz
(RF res_xhigh_po 0.35/700, a 20/20 MOS capacitor; FAST settles it within 0.01 mV by 320 ns). Seen:
- The stage keeps a latched common-mode state; common-mode control strong enough to remove it
  halved the speed (375 to 431 MHz at 200 µA against 671 MHz). A start kick on stage 1 alone left
  the ring latched (the shared head joins S1P and S1N); EN low presetting all eight nodes to one
  differential sign started it at every corner and band tried.
- Spacing σ of the ring alone (12 samples, tt, 20 fF a node, normalised to 800 MHz): main
  inverters 6/0.15 and 3/0.15: 2.9 ps; 12/0.15, 6/0.15: 2.4 ps; 9/0.2, 4.5/0.2: 1.8 ps (kept);
  10/0.3, 5/0.3: 1.4 ps but about 4.5 mW for 800 MHz. Target 1.2 ps: not met in three attempts.
- Ring bench, signoff, tt (the one corner run): band_low 252.7 MHz, band_high 1030.6 MHz, overlap
  73.0 %, ring_start 1, but ring_drift 0.485 V (row 0.4 V, missed: band 5 calibrated at 105 °C and
  1.89 V, held at −40 °C and 1.71 V), pushing 1.31 %/%, fixed-band drift 20.4 %, Kvco/f falling from
  0.80 (band 0) to 0.44 /V (band 7), 20.3 core-minutes against 10. Band 7 at +0.4 V at ss, −40 °C,
  1.71 V reached 871 MHz (U4's 1780 MHz out of reach; an extraction factor of 0.92 at most).
- The model and lock benches' ring decks often found no operating point on it (with FAST = 1 the
  search ran for minutes; with FAST = 0 the fallback start could stop before the 17 µs filter
  settled, leaving a dead ring), so no loop row was measured on it.
Decision: the committed design keeps the CML ring, whose rows are measured; the near-rail ring's
drift, pushing, Kvco/f and operating-point problems are open, with the figures above as its record.

**Random jitter: the replica loop, not the DAC, leads the vco's part** (model bench, development
run on the committed cells, slow; estimate). Of the 44.4 ps "vco bias and V-to-I" part, by device:
replica loop 36.8 ps (swing-reference sink MSW 21.8, replica tail units 26, replica load MRL 10.7,
amplifier about 8), V-to-I 20 ps (MVT1 13.2, MVB 11.7, MVP1 7.8), VCG reference 14.6 ps (MGN 12.1),
bias line 13.3 ps (thermal noise of RF 11.0). The replica loop copies the relative noise of its tail
and reference one to one onto every stage's swing, so onto frequency.

**Random jitter over 8 ps: three attempts on copies of the vco and bias generators** (model bench
development runs at slow, `benches/loop.py model --cells`, estimates, each against a baseline of
the same bench version: 48.0 and 47.7 ps). None is kept: each ring failed to start from EN.
Attempt 1, reference RC filters with a self-timed bypass (VREF and VCG each through 0.57 MΩ into
1.8 and 3.2 pF, 12 pF more on NB_VI): 37.9 ps (MSW 21.8 → 1.7, bias line 13.3 → 4.4). Attempt 2,
the replica half-stage at 4× (with attempt 1): 29.5 ps, +0.52 mA at tt, vco pole 36 MHz (a version
sensing the ring's own common mode had no amplifier headroom and no ring). Attempt 3, the V-to-I at
4× current (with attempt 2): 25.7 ps, Kvco 563 → 542 MHz/V on band 4, +0.12 mA at tt. In a start
deck at slow (bias, vco, eight buffers, EN at 5 ns) the committed ring ran at 782 MHz by 400 ns;
attempt 3's stayed dead (0.15 mA; 0.19 mA at 700 ns with a 4× timer): VCG's 5 µA source needs about
0.6 µs to charge the filtered VCGF, the timer opens the bypass first, and the cascodes stay nearly
off. Left: MVB 12.4 ps, replica about 12, amplifier about 8 ps. Not met. The ring's own white noise
(8 to 12 ps) would need its tail current and widths scaled by 2.6 to 5.6 for 5 ps (estimate by
calculation: +2 to +5.7 mW at tt against the 12 mW power row; 3 ps is out of that row's reach).

**Pushing over 0.3 %/% VDD, attempt 4** (ring bench, signoff sim, settled point runs): 0.422 /
0.438 / 0.422 %/% at tt / slow / fast, worst at −40 °C. The earlier 0.18 %/% of a development run
was read while the bias was still starting (ring bench, below). Not met; cells unchanged.

**Two candidate cores for a ring whose frequency is set only by large or filtered quantities:
neither is kept yet** (development generators and decks, not committed; schematic, with the wire
estimates unless stated; 2026-12-23). Both keep the port list, with FAST now a vco port, and
every current that sets frequency comes from source-degenerated units whose gate line is
RC-filtered and bypassed by FAST. The baseline to beat is the near-rail ring above (pushing
1.31 %/%, fixed-band drift 20.4 %, `ring_drift` 0.485 V, Kvco/f 0.80 to 0.44 /V, a latched
common-mode state, 871 MHz at the slow top) and the present CML ring (figure of merit
-141.1 dBc/Hz at slow from the model bench's ring-node noise, 1.41 mW in the vco, random jitter
49.65 ps). Candidate A is no-go on its measured figures. Candidate B passes the start, band-top
and step checks but misses drift, pushing, the control path's speed and quadrature in its first
version, so the committed design keeps the CML ring until a version of B meets them.

*Candidate A, the differential current-starved ring at full swing.* Four stages, each a head
(pfet_01v8_lvt, 34 units W=8 L=0.5, 5.2 kohm res_high_po a unit) and a tail (34 units W=4 L=0.5,
2.6 kohm a unit) shared by two inverters (P 12/0.15, N 6/0.15) and a latch a third of their size.
The band units (12 to 45, each a DC part on the filtered VNF and a V-to-I part on VBV, both
degenerated at about 0.25 V) steer into a degenerated PMOS diode VBP that the heads copy; VBN
copies VBP for the tails. VNF is NB_VI through two degenerated mirrors and a 2 Mohm, 3 pF filter
(about 25 kHz) that FAST bypasses. Seen:
- The heads and tails are too wide: the head sits in triode on every band (within 0.1 V of VDD),
  so the inverters, not the band current, set the frequency. Ring bench, slow: pushing 1.81 %/%,
  fixed-band drift 46 % (band 0, 1.71 V), `ring_drift` 0.818 V, Kvco/f 0.67 to 0.39 /V over bands
  0 to 7, gamma 0.45 to 0.78 over -0.4 to +0.4 V.
- Their gate area (about 5 pF on VBP) makes the control path slow: the model bench's Vd step took
  more than 8 ns, so no figure of merit and no random jitter came out of it.
- A latched common-mode state exists: at ff, 1.89 V, 105 C on band 0 the operating point with EN
  high has S1P = S1N = 1.12 V and S2P = S2N = 0.22 V, and the transient with no kick stays there.
  From the EN-low preset the ring sat static 30 to 40 ns after the bias came up (`start_ok` 0).
- Band 7 at +0.4 V at ss, 1.71 V without the wire estimates: 1604 MHz at -40 C and 1626 MHz at
  105 C (planned 1333); with every unit's current raised by 1.625 (the raised scale for gamma
  0.6), 1693 and 1712 MHz against 1778 MHz, at the ring's speed limit.
- Quadrature, phases bench at slow: 4 of 12 samples measured (the others did not swing within the
  band search or missed 800 MHz by over 2 %), spacing errors -5.9 to +5.4 ps, spacing sigma 2.0 to
  4.4 ps through the buffers and 0.9 to 2.5 ps at the ring. vco power about 2.2 mW at 800 MHz, tt.
- A band 7 to band 0 step with Vd from 0 to -0.4 V kept it running at ss -40 C, tt and ff 105 C.
Decision: not kept. Pushing, drift, gamma and the raised top are all worse than the baseline, and
the latched state is back.

*Candidate B, a symmetric-load ring on filtered, degenerated units.* Four stages of an
nfet_01v8_lvt pair (W=16 L=0.15) with symmetric loads (a diode and a VBP-biased pfet_01v8_lvt,
W=32 L=0.35, each side). A replica half-stage, one tail into a diode pair, sets VBP, the stages'
low level, from the same band current, so no amplifier loop copies a small current onto the
frequency. Each stage has its own tail of band units: 9 to 45 units, each a DC part (nfet W=2 L=1
on NBF, res_high_po at about 0.12 V) and a V-to-I part (nfet W=2 L=0.5 on VBV), steered on the
drain side into the stage's sum or a dump node that a matching cascode holds at the same voltage,
then one nfet_01v8_lvt cascode (W=48) to the pair. NBF is NB_VI through 365 kohm with about 7 pF
of gates and a MOS capacitor (about 60 kHz), shorted by FAST; the bias cell's line diode is
degenerated as the units are. IREP is two whole units, DC and V-to-I parts. Seen, in order:
- With the unit arrays on the tails directly, the ring oscillated in common mode (S1P = S1N,
  625 MHz at tt on band 7): the arrays' capacitance on the tail gives the common mode gain. Fix:
  the cascode on each tail, after which the ring runs differentially on every band tried.
- With the off units steered to VDD their drains swung about 1 V at each band change and their
  charge moved NBF by 28 mV (FAST high, tt). Fix: the dump node held by a cascode at the sum's
  voltage.
- A short res_xhigh_po degeneration (1.7 um) let the operating point at tt settle into a state
  with nodes below ground and 31 mA in the vco. Fix: res_high_po of at least 2 um for every
  degeneration.
- Standard pfet loads gave a 1.1 V swing and half the speed; lvt loads give 0.4 to 0.8 V of swing
  but collapse at low current and high temperature (ff, 1.71 V, 105 C, band 0 at -0.4 V: 460 MHz
  with 0.11 V of differential swing).
- The V-to-I ran out of headroom at Vd = +0.4 V (the pair's drain at 0.02 V, VCP = 1.1 V): fix,
  wider PMOS diodes (W=40) with less degeneration, after which band 3 at tt moves -30 % / +23 %
  over -0.4 / +0.4 V and IREP -34 % / +21 %.
- Ring bench at tt (signoff sim): band_low 331.0 MHz, band_high 1835.5 MHz, overlap 65.1 %,
  `ring_start` 1, Kvco/f 0.74 to 0.64 /V, gamma 0.72 to 0.83 below Vd = 0 and 1.24 to 1.73 above
  it (IREP rises less than the ring's current at +0.4 V), but **pushing 0.90 %/%, fixed-band
  drift 31.2 % and `ring_drift` 0.855 V** (band 0 calibrated at 105 C, 1.71 V, held at -40 C).
  The ring's own temperature coefficient is not cancelled: the bias cell's resistor mix was set
  for the CML ring. At slow the ring bench stopped because 800 MHz lies on band 5, above the near
  bands its point runs measure; at fast its corner run had 28.0 steps a cycle at band 7, +0.4 V
  (2.4 GHz), under its limit.
- Band 7 at +0.4 V at ss, 1.71 V without the wire estimates: 1460 MHz at -40 C and 1594 MHz at
  105 C (planned 1333, met); the raised scale was not run, and at -40 C the tail cascode is left
  with 0.1 V, so it has little room for it.
- Quadrature, phases bench at tt, 12 samples (attempt 1 on this core): mean +- 3 sigma
  -17.4..+18.1 ps against +-12 ps; output spacing sigma 2.8 to 4.9 ps, duty 48.8..49.6 %. At the
  ring's differential crossings the bench read sigma 5.1 to 5.6 ps, more than at the outputs,
  which is not understood yet. The stages' tail currents are not the cause: in six mismatch
  samples of an operating-point deck (tt) the four lay within 1 % of one another. In candidate
  A's run the buffers added about 4 ps on two spacings (4.2 and 4.4 ps through them against 0.9 ps
  at the ring); which of the buffer's stages gives it was not measured.
- Model bench at slow: the ring's response to a Vd step is slower than 8 ns (the V-to-I line VBV
  drives 450 gates), so no random jitter came out. Fix, not yet run: V-to-I units of half the gate
  area with twice the line current.
- vco supply current at tt on band 3 at Vd = 0: 3.07 mA (5.5 mW), above its 5 mW budget, since the
  off units are dumped and not switched off.
Next for B: the bias cell's temperature coefficient set against this ring's, the pushing traced
(bias, V-to-I and buffers apart), the faster V-to-I line, the ring bench's near bands and time
step for this band plan, and the buffer's matching.

## phbuf and div

**Comparator output stuck high.** The buffer's first output node was pulled up by a mirror against a
fixed NB_BUF sink; it peaked at 1.36 V, duty read 27 %, and at an input CM of 0.6 V the tail ran out
of headroom and the output never switched. Fix: both sides of the pair are mirrored onto that node,
so its balance is ratiometric.

**Duty trim sign had no effect.** Steering the sign through a PMOS switch onto a node at 0.6 to 1.1 V
hardly conducted, so every code gave about +1.4 %. Fix: two's-complement trim with an NMOS switch
for each bit (D3 weighs −8).

**Runt pulses on OE.** A latch clocked from the output closed after the NOR had passed the edge,
giving pulses down to 13 % wide. Fix: a TSPC flop samples OE on the phase's falling edge. An OE edge
within about ±0.1 ps of the sampling instant still gives a partial pulse (open); a second flop
stage would close that window.

**Divider miscounted above 2 GHz.** A TSPC flop's output dipped at each CK rise, so /6 counted 7.
Fix: a stronger evaluate stack than output stack; /6 now works to 2.6 GHz at tt.

**Leakage with the bias off (not fixed).** At ff and −40 °C with NB_BUF at 0 V, a flop node floats
near 1.0 V and the buffer draws 15 µA (7 nA at tt). Keepers on that node would fix it.

**First-cut buffer's delay σ 8.4 ps** (design review T1: 12 phbufs at tt with mismatch, 800 MHz,
0.02 to 1.70 V, 330 ps edges, 50 fF each): delay 391 to 415 ps, σ 8.4 ps, duty σ 2.35 %, against
σ 1.8 ps a spacing and σ(duty) 0.45 % (U1). Cause: L = 0.15 mirrors and a W = 4 pair in a 400 ps
comparator. On the CML ring (phases bench, tt, 4 samples) it gave quad_err 18 to 89 ps and duty 34
to 56 %. Fix, in progress: the inverter-input buffer below, for a near-rail ring.

**Junction-free candidate decks were optimistic** (phbuf development decks, tt, 12 samples): the
inverter-input candidate netlisted from xschem (ad/as/pd/ps, Cwire) ran at 159 ps, 0.404 mW, rise
σ 1.12 ps, against 125 ps, 0.32 mW, 0.69 ps in hand decks without junction areas: the drain
junctions of the large stage-1, gate and trim devices and wire add about 40 % on every internal
node. Fix: design from the xschem netlist; no twin NAND on AN (a W=1.5 L=0.5 gate load instead),
gate NMOS 3.5, output 7/3.5, AP trim pass 1.0 µm: 166 ps, rise σ 0.57 ps, duty σ 0.10 % (24
samples).

**A latch in stage 1 did not help** (phbuf development deck, tt): a cross-coupled latch in the
inverter-input candidate's first stage made it slower (hysteresis) and no better. Not kept.

**Duty trim that did not trim** (phbuf development decks, tt): the inverter's threshold moves only
0.78 to 0.98 V for Wp/Wn from 0.42 to 16, too little for ±6 % on 5 to 8 mV/ps edges; MOS varactors
on G kept 20 to 30 % of their capacitance when off (code 0 30 ps slower); an NMOS varactor bank did
not tell the edges apart; series PMOS pass caps conduct only above |Vtp|; a weak gate line let G's
swing couple in (bank 8 23 % strong). Fix: NMOS pass + MIM units on G (positive codes) and on AP
(negative), each bit's gate from a local NOR sized to its weight: −6.7 to +6.0 % in 0.85 % steps.

**The inverter-input buffer gave no clock on the CML ring** (ring bench, tt; lock bench, slow and
tt): its input, designed on the first cut's 0 to 1.8 V ring, never switched on S nodes swinging
VDD − 0.55 V to VDD (tt 1.25..1.80 V): DCK stayed at 0 V, FB and CLK0 made no edge, and no lock
figure could be made. Fix: the first-cut phbuf put back; then a CML-input buffer (receiver pair, AC
coupling, self-biased CMOS stage): delay 344 ps, rise σ 1.7 ps (tt, 12 samples), 0.55 mW against
0.4 mW, in its development deck. With the near-rail ring the buffer returns to a near-rail input.

**The divider counted by 2.5** (ring bench, tt, first runs): RSTN was held high from the operating
point, and the first-cut TSPC counter has lock-up cycles outside its count, where it stayed. Fix:
the bench holds RSTN low until 20 ns, as the logic does; the new divider leads every state into the
count.

**Divider and its buffer short of 1.1 × the fast top, 3.5 GHz** (dev_div, ff, 1.89 V, −40 °C).
Attempt 1 (first-cut divider through the first-cut phbuf on a 0.4 V-swing stand-in): /6 and /7 right
to 2.4 GHz, wrong at 2.8 GHz; /8 to 2.8 GHz, no FB at 3.2 GHz (the phbuf swings 0.23..1.78 V).
Attempt 2 (2/3 prescaler and 3/4 counter): alone, from a kit clkbuf_4, /6 /7 /8 right to 4.0 GHz
(met); through the first-cut phbuf to 2.8 GHz, no clock at 3.2 GHz (output stuck between 1.26 and
1.89 V); ring bench miscounts at the top 2/72, 3/63, 0/72 FB periods (tt / slow / fast).
Attempt 3 (CML-input buffer, its development deck): rail to rail to 3.5 GHz at ff on 0.4 V p-p a
side; not run in the ring bench. Not met in the ring bench.

**OE gave a runt on the real ring** (phases bench, inverter-input candidate on the first-cut ring,
tt, nominal): oe_runt 1, CLK0 a 0.2 ns excursion to 1.22 V after OE fell. Cause: the TSPC flops'
output stage rose 480 ps after AN (PMOS 0.42/0.15 against an L = 1 keeper) and E's driver took
200 ps more, so E fell after AP had risen again. Fix in that candidate: R-stage PMOS W = 1,
evaluating pairs 0.84, keepers L = 2, E driver 1.0/2.0: oe_runt 0.

**The inverter-input buffer passes one input edge only** (phases bench, first-cut ring, tt): output
spacings follow the single-ended falls of S1N, S3N, S1P, S3P, not the differential crossings, so a
ring node's own error passes whole (weight of INN in the OUT rise 0.91). Attempt: cross inverters
between AN and AP (weight 0.68 at 0.383 mW, 0.54 at 0.461 mW, a latch at the input pair's size).
That buffer (12 instances, trapezoid input: rise σ 0.41 / 0.51 / 0.35 ps, duty σ 0.10 / 0.12 /
0.09 % at tt / ss / ff, 0.35 to 0.41 mW, trim −6.6/+6.0 % at tt) went with the near-rail ring and
is not in the committed design, which keeps the CML-input buffer of the CML ring.

**The phases bench found no edges on the CML ring** (phases bench as rewritten for the near-rail
ring, tt, 2 samples): band search and measuring run worked, but the single-ended ring figure looked
for falls through VDD/2, which CML nodes (1.19 to 1.81 V) never cross; the search also read bands
about 14 % high, because all ring nodes were held at the rails in the operating point and the
replica loop had not settled by 6 to 8.6 ns. Fix: every run starts from the EN = FAST = 1 operating
point with a 2 fC kick into S1P at 0.1 ns (no `.ic` on the ring), falls read at each node's
mid-swing, start bands 3 / 4 / 2 (tt / slow / fast), measured from 11 ns at 12.5 ps steps (against
6.25 ps: spacings within 0.1 ps, duty 0.03 %).

**The CML ring did not leave its balanced state at low current** (phases development decks): from
the operating point slow band 0 did not swing within 8 ns; from EN rising at tt the bias lines took
25 to 30 ns and the ring was not yet running at 60 ns. Fix: the kick above; the ring runs within
1 ns. (The ring's start from EN itself is the ring bench's `start_ok`.)

**OE runt flagged on the ring's start** (phases development run, slow): with OE falling at 2 ns the
runt window took in the start's short cycles. Fix: OE off at 3.5 ns, on at 7.5 ns; oe_runt 0 in
every sample since.

**No operating point at fast, −40 °C** (phases bench, signoff sim, fast): samples 3, 4, 7 and 10 of
13 found none by gmin or source stepping, and ngspice's transient start ran past the bench's 10
minutes. gmin 1e-11 and rshunt 1e12 helped sample 3 only; a held current between S1P and S1N,
itl1 500 and more gmin or source steps did not help sample 7. Attempt: the buffers' keepers start
latched, as in the loop bench (`ngbench.buffer_start`): sample 7 converged by dynamic gmin stepping
(113 s) and the fast run gave all 12 samples (duty 47.5..48.8 %), but in the clean-clone run of
commit 775d615 the same start moved duty at tt to 47.6..48.6 % and at slow to 46.0..47.3 % (from
48.4..50.8 and 50.4..51.7 %), and 4 slow samples missed the 1 % frequency tolerance: the keeper's
state is lost at the first edge, but the AC-coupled inputs' capacitors keep the charge of the start
through the 15 ns run. Taken out of the phases bench (kept in the loop decks, which measure
frequency and FB's edges only). Open: `duty_cycle` has no value at fast (pending).

**Quadrature not met on the CML ring** (phases bench, signoff sim, 12 samples a corner, schematic):
−21.1..+23.4 ps at tt, −16.3..+20.1 at slow, −28.2..+21.1 at fast (mean ± 3σ of the worst of
four; fast from the run with the biased start below) against ±12 ps; σ a spacing 3.2 to 6.4 ps at tt against 1.8 ps. The ring's own differential
spacing σ is 11 to 15 ps; the AC-coupled buffers remove the stages' DC offsets, so the outputs come
out better than the ring. With the CML-ring attempt and the near-rail ring's three sizes above, not
met. Duty is met at tt and slow; at fast it has no value (operating point, above).

**The ring's frequency spreads ±13 % under mismatch** (phases bench, tt): band 3 at Vd = 0 ran at 733
to 953 MHz over 12 samples; the band kept for 800 MHz was 2 to 4 at tt and 3 to 5 at slow with
|Vd| ≤ 0.081 V. The search absorbs it; the ring bench, nominal, sees none of it.

**No operating point at fast for phases samples 4, 7 and 10** (phases bench, fast, −40 °C): with AP
and AN at their trip points each buffer's OE flops (transmission gates and keepers half on) are
latches that Newton wandered between, and ngspice's transient start ran past the bench's 10 minutes;
the keepers' `.ic` converged but charged the AC-coupling capacitors off balance (duty −4 % at slow).
Fix: a `.nodeset` of the flops at the state OE holds and of the keepers latched, released before the
point is final (tt sample 1 moved 0.002 ps and 0.0002 %; fast sample 7's AP, AN, XP and XN the same
to ten digits with and without the keepers' guess). No single start converged at every sample (the
solver's pivoting matters as much as the guess), so the transient start is off and three starts are
tried in turn (KLU with both guesses, sparse with the flops', sparse with none). Fast now has a value
at all 12 samples: duty 47.76..49.05 %, met; quadrature −27.91..+21.01 ps, missed.

**Phases bench CPU over 10 core-minutes a corner** (signoff sim, 12 samples, load 3 to 6, 2026-12-22
23:51 to 00:24): 28.7 / 15.7 / 16.0 core-minutes at fast / tt / slow. KLU saved 30 % (tt sample 1,
83 against 118 CPU-s side by side, spacings within 0.003 ps). `noopiter` lost fast sample 7; one
transient with bands and Vd changed by `alter` between halts was not kept, since the ring took more
than 15 ns to settle after a band or Vd change. What remains: 3 to 4 operating points a sample and
the 17 ns measuring run at 12.5 ps. Not met.

**No operating point at fast sample 7 after the divider's FB buffer came in** (phases bench, fast,
12 samples, 2026-12-23 06:36): all three starts failed gmin and source stepping once the new devices
shifted the mismatch draws. Cause: the `.nodeset` of the OE flops is let go while the flops are
still latches, and at tt sample 1 it even left the enabled buffers with E low. Fix: each buffer's
flop nodes are held at the state its OE sets through 1 kΩ switches that open 1 ps into the
transient; the held and free solutions of AP, AN, XP, XN and the ring nodes agree to 1e-12 V (tt
sample 1), and each point takes 200 to 650 Newton iterations (about 3,700 at fast sample 12
before). Two starts remain (KLU, then the sparse solver).

**Phases bench CPU, attempt 3** (signoff sim, 12 samples a corner, -j 1, 2026-12-23): 654 / 661 /
1169 CPU-s at tt / slow / fast before and 444 / 364 / 427 after (load 2 to 6 after, so these are
upper bounds), 20.6 against 41.4 CPU-minutes for the three corners. Kept: the switched holds above,
search runs that end at their last needed crossing (ngspice `autostop` on the deck's `.meas`) and
read one period (within 0.09 % of two over 73 search runs, no band choice changed), three measured
cycles in place of four (spacings within 0.07 ps, duty within 0.01 %), and the start band from the
corner's plan. Every sample moved by at most 0.22 ps and 0.011 %. Not kept: device bypass (2.5 ×
faster, but 0.34 ps and 0.15 % off), looser Newton tolerances (3 % fewer iterations), a 25 ps step
(duty −0.065 %), `noopiter`, `itl1`, gmin steps and the keepers' nodeset on top of the holds (no
change), a reduced library include (0.35 s). The spacings still drift by up to 0.35 ps between 11
and 30 ns, so an earlier note's "within 0.05 ps from 10 ns" was wrong; the bench's comment says so.

## ring bench

**Settled frequency after a band step read up to 1 % off** (ring bench, tt, first runs): the replica
loop rang (vco, above), fixed by RZ. The upper bands are measured from 170 ns with FAST still 1
(0.2 % off, in no drift figure), the near bands after FAST falls.

**Coarse start runs read 540 MHz for an 845 MHz band** (ring bench, fast): 50 to 60 ps steps against
a 60 ps stage time constant, so a ±30 % frequency check failed a ring that ran (ring_start 0). Fix:
the start check asks for a steady swing at 0.4 to 1.5 times the band's frequency.

**Ring bench over its CPU budget** (10 core-minutes a corner; machine load average 5 to 7).
Attempt 1 (one transient a (T, VDD) point, 10 ps steps): 19 min at tt.
Attempt 2 (supply stepped inside one run a temperature, upper bands at the two Vd ends only, two
near bands, coarse start runs, reltol 3e-3, frequencies within 0.2 % of the default's): 12.5 tt, 9.1
slow.
Attempt 3 (band 2 measured at every point, needed once the bands moved down): 13.1 / 12.1 / 16.2 min
(tt / slow / fast, development runs); signoff 701 / 499 / 792 s user CPU (11.7 / 8.3 / 13.2 min).
Not met at tt and fast.

**The ring bench stopped at tt and slow: "band 3 was not measured"** (last whole run): the drift
runs measured bands 0 to 2 only, and 800 MHz lies nearest band 3 at tt (771 to 809 MHz at Vd = 0 at
the ends) and band 4 at slow (781 to 830 MHz). Fix: bands 0 to 4 at every end point and in the
corner run, and the band choice refuses when the band above or below could be nearer or the
measured bands have a gap. Kept: tt 1–3, slow 1–4, fast 0–2; drift 0.054 / 0.155 / 0.177 V.

**Drift runs measured while the bias was still starting** (ring bench, tt, −40 °C, 1.71 V): EN at
5 ns started the bias about 75 ns later, IREP overshot to 24 µA and was still 6 % high at the first
measured step (160 ns); band 0 at −0.4 V read 8 % high, the Vd = 0 points 1.6 to 2.5 % high, and a
supply step inside a run left IREP moving 1.5 % over 40 ns, so pushing read 0.18 %/% against 0.42
settled. Fix: each end point (T, VDD) is its own short run from the EN = FAST = 1 operating point,
the ring started by a 5 fC kick, measured from 20 ns (within 0.02 % of its value at 60 ns).

**The corner run's −0.4 V points read about 2 % high** (ring bench development run at tt, settled
point run against the corner run): bands 0 to 4 at −0.4 V +2.0 to +2.3 %; Vd = 0 within ±0.5 %.
Likely the filtered bias line (FAST = 0) not recovering from each Vd step within 10 ns; not
confirmed. It moves f_low (309.9 against 303.9 MHz settled). Open.

**Ring bench CPU, attempt 4** (signoff sim, load 7 to 8 on 8 cores): 45.6 / 38.8 / 52.3 core-minutes
and 23 / 20 / 27 minutes wall at tt / slow / fast against the bench's 30-minute limit; time points
81.2k at tt (as before), 68.7k at slow and fast (+7 %). The earlier 11.7 / 8.3 / 13.2 core-minutes
were not reproduced at this load, and the CML-input buffers came in since. Not met.

**Ring bench CPU, attempt 5** (signoff sim, load 4 to 7 on 8 cores, 2026-12-22 22:59 to 23:59):
36.7 / 33.2 / 32.1 core-minutes at tt / slow / fast against 15; time points 95.9k / 87.9k / 83.4k
down to 78.8k / 74.8k / 66.9k. Cause: the decks sit at their maximum step; the 10 ns steps and 8 ns
dwells are needed for settling (8 ns steps read 0.35 to 0.54 % off, half dwells 0.2 to 0.6 %), and
trtol=1 at 50 ps cut only 4 % of the iterations. Fix, in part: point runs at 22 ps (bands 0 to 4,
at least 31 steps a cycle, and the bench fails under 28), abstol 1e-10 and vntol 1e-5 (3.95 to 3.6
Newton iterations a point, the tt corner run's 21 frequencies within 0.002 %), start runs to 25 ns
past band 5's first swing (80 ns at least) with a 15 ns window. Figures within 0.3 % (slow f_low
286.4 against 285.5 MHz); push_pct +0.014 %/% at slow and fast, where one supply end now comes from a
15 ps run and the other from a 22 ps run. Not met.

**Ring bench CPU, attempt 6** (signoff sim, -j 2, 2026-12-23; before runs by hand with signoff's
start-up file, figures equal to signoff's): 292.6 / 252.9 / 267.4 k Newton iterations at tt / slow /
fast before, 216.4 / 200.6 / 224.7 k after (−26 / −21 / −16 %), 10.9 / 10.2 / 11.7 CPU-minutes after
(host speed moved about 30 % between runs). Kept: four decks a corner (corner, starts, one for each
other end point), each deck holding several transients with their sources moved by `alter` and
each its own operating point (a second altered analysis re-run alone was bit-identical); the
corner run from the settled EN = FAST = 1 point with a kick, in place of a 170 ns EN pre-roll; the
eight start runs in one deck, the seven after band 0 ending 25 ns past band 0's first swing, and a
start that fails without having swung re-run to 400 ns; point runs at ±0.4 V only on the bands
the search can keep (every near band still at Vd = 0; a drift or band choice that needs another
re-runs every near band); reltol 1e-2 (4 % fewer iterations, frequencies within 0.0002 %). Not kept:
the near bands in a separate 22 ps run (+0.4 V cells −0.4 to −0.6 %, kvco_f_b4 −1.1 %), device
bypass (frequencies ±0.5 to 0.8 %), `stop when` on each start (ngbench takes ngspice's "simulation
interrupted" for a failure). Decks run by hand without signoff's `.spiceinit` (`ngbehavior=hsa`)
read the kit cells' `w=420000u` in metres, which spoiled the first profile. Not met against about 8
CPU-minutes a corner.

**The upper bands read while the buffers' bias still settled** (ring bench, found in attempt 6):
the EN-started corner run measured bands 5 to 7 from 165 to 245 ns after EN, with NB_BUF at 0.725 V
on its way to 0.783 V. The same deck with FAST held and the sweep repeated read 1828.2 MHz at 170
ns and 1794.9 / 1793.8 MHz at 376 / 536 ns, against 1793.3 in the settled run. Fix: the corner run
starts settled, so `f_high_mhz` reads 1793.3 / 1429.3 / 2288.0 MHz at tt / slow / fast (1828.2 /
1460.8 / 2316.8 before) and kvco_f_b5 to b7 up to 7 % higher; at slow the near bands read 0.2 to
0.8 % high before (band 1 at Vd = 0: 539.3 MHz at 300 ns, 531.5 at 540 ns, 531.3 to 531.7 settled),
so `f_low_mhz` moved −0.34 % and `drift_vd_v` +0.008 V (0.163 V, met). Open: the −0.4 V cells still
move within their 10 ns step (slow band 2 from 367 to 374 MHz), and FAST still falls 2 ns into the
measuring window of band 2 at +0.4 V in the corner run. Run F's corner run, read period by
period, shows that the Vd = 0 cells move within their step too: slow band 1 at Vd = 0 rose 530.3 →
533.8 → 535.4 MHz and read 534.6 MHz, 0.6 % over the 531.5 MHz of the long run above, and tt band
1 wandered 606.2 to 609.2 MHz; slow band 0 at −0.4 V (`f_low_mhz`) fell 288.9 → 284.5 MHz, so it
reads on the high side, which is the conservative side for `band_low`. FAST falling at 167 ns
restarts the filtered bias line's settling, so the corner run is settled against EN, not against
FAST. The point runs' coarser step (up to 30 ps, 28.1 / 30.0 / 23.8 ps at tt / slow / fast, with
reltol 1e-2) scatters their ±0.4 V cells period to period (slow, −40 °C, 1.89 V, band 4 at +0.4 V:
1068 to 1107 MHz over one step), `period_spread_pct` up to 2.30 % at slow; ±0.5 % on those cells
moves `drift_vd_v` by at most 0.003 V (recomputed from run F's tuning tables), no verdict.

**A band is 1.2 % off its settled frequency when FAST falls** (ring bench start case, slow: ss,
1.71 V, signoff sim of 2026-12-23 15:51 to 16:05, schematic, 60 ps steps in both runs): worst band
at FAST's fall +0.88 % (band 1, −40 °C) and +1.18 % (band 0, 105 °C), band 4 over the search's first
count −0.26 % and −0.32 %, against 0.5 % (`ring_start_settled`, 1.18 %). Cause: the bias and the
ring line are still settling at the end of the 32-cycle wait; band 0 read +4.2, +2.2 and +1.5 %
at 100 ns, 40 ns and 10 ns before the fall (105 °C), IREP 12.77 → 12.64 µA against 12.70 µA settled,
and band 4 then sat 0.2 to 0.34 % low for the whole count. Fix, open: the vco's redesign with FAST
on its filters (review W4), then the bias wait set from this case (48 to 64 cycles if needed).

**gamma from a DC-only IREP read −130 to +186** (ring bench, fast corner run, first run of the gamma
figures): IREP moved 0.05 to 2.2 % with Vd, mostly against the ring, which moved 30 to 110 %; a
floor of 1e-3 on |ln I ratio| passed those moves and printed thirteen meaningless gammas. Fix: the
floor is 0.05 (a unit with Vg = 1.2 V moves by 0.29 or more in ln over 0.4 V); every gamma on the
present vco is refused, with its ratio, at tt, slow and fast.

**Start case over its CPU budget** (ring bench, slow, load 8 to 15 on 8 cores): 276 and 231 CPU-s
(−40 and 105 °C) against about 240 s for both; 14.2k time points a temperature at the 60 ps step,
5.3 Newton iterations a point with the ring running (the start runs, mostly before the ring swings,
take 2.5). The 320 ns bias wait and the 400 ns to the count's end are the sequencer's and are not
shortened. Not met.

## Whole sign-off

**The last whole run ended SIGNOFF FAIL** (`signoff run signoff/pll.toml`, working tree of commit
0ce1492, 09:41 to 11:01, 79.8 minutes wall and 207.5 CPU-minutes with the machine loaded by other
runs): the lock bench at tt and slow and the model bench at every corner ran past their 40 and 30
minute limits, and the ring bench stopped at tt and slow with "band 3 was not measured but may be
nearer 800 MHz". Met in that run: static_phase_error, the four cpfilter rows, and at fast the ring
rows and the lock rows. The phases bench, as rewritten for the near-rail ring (EN held low until 0.1 ns, no kick),
found too few edges on the CML ring in all 36 samples, so quadrature and duty gave no value. The
logic bench's `logic_bench` failed in that run on the `no_band_low` case below (fixed after it).
Open: the ring bench's band choice on the CML ring, the phases bench's start on the CML ring, the model and lock
benches' CPU (the budget of 180 core-minutes is exceeded), and a run on an unloaded machine.

**Logic case `no_band_low` passed its own premise by** (logic bench): it scaled the corner file's
bands by 0.4, and with the regenerated tt.json band 7 then sat at 781 MHz, within reach of 800, so
the loop locked and four checks missed. Fix: the case puts band 7 at 70 % of 800 MHz whatever the
band plan; failures 0, x_outputs 0.

**Machine load slows transistor runs about twofold and more** (phases bench, fast, 12 samples):
90 CPU-s a sample at a load of about 4 on 8 cores against 150 to 260 at 7 to 8; the lock bench's
closed run ran at 72 ms a point at 5 to 8 against 15 ms unloaded. A whole run at the default
parallelism timed the lock and model benches out. Fix: CI runs `signoff run -j 4` (fewer on a
smaller machine).

**Bench time-outs raised, and the 180 core-minute aim missed** (signoff sim runs of this session):
the lock bench needed 41 minutes wall at tt (load 5 to 8) and 32 at slow (load 2), against its 40;
the model bench 25 at slow against 30; the ring bench 27 at fast against 30. Each bench runs to
its end and is judged as before; the time-outs only bound a run that hangs, so they are now 60
(lock), 40 (model) and 40 (ring) minutes. The whole run's CPU, about 45 + 23 + 19 + 2 + 16 to 25 +
32 to 45 core-minutes a corner at these loads, is over the 180 core-minutes that would let CI finish
in 120 minutes on 2 cores; not met (the run's measured figures are in the README).

**Whole sign-off CPU, after attempts 5 and 6 of the benches** (run E of the README, the clean-clone
`.ci/run` of f7e8016, 2026-12-23 00:28 to 01:45, `signoff run -j 4` on 8 cores): SIGNOFF OPEN, 77.3
minutes wall and 311 CPU-minutes against 180 (the clean-clone run of 775d615: 93.0 and 371). Per bench over three corners,
from each deck's start and end: ring 98, lock 67, phases 60, pfdcp 43, model 35, cpfilter 6. A
100 ns closed-loop lock deck (set-up included) took 223 CPU-s at a load of 2 to 3 and 202 CPU-s
with three copies beside it, so a less loaded machine does not run these decks faster: about 155
minutes wall on 2 cores, over CI's 120. Not met; next, in order of saving: the ring's point runs
only on the bands the search can keep, the lock run's end once the error is in the window and
flat, and the open preset merged into the closed run.

**Whole sign-off CPU, met** (run F of the README, the clean-clone `.ci/run` of cfd6004, 2026-12-23
10:01 to 10:44, `signoff run -j 4` on 8 cores with one to three development ngspice runs beside
it, load up to 7): SIGNOFF OPEN, 23 of 28 items, every failing item on `signoff/pending`; 43.4
minutes wall and 146.9 CPU-minutes (145.5 user, 1.4 system) against 180, from 311 in run E. Per
bench over three corners, estimated from each deck's CPU and start and end: lock 52, ring about
37, model 22, phases 16, pfdcp about 15, cpfilter 3, tests, logic and build about 2. What did it:
the ring's decks with several transients moved by `alter` and point runs only on the bands the
search can keep (ring bench attempt 6), the phases bench's switched holds and search runs ended at
their last crossing (attempt 3), KLU and a shorter find deck in pfdcp (attempt 6), the lock run
ended once settled and the model bench's shared decks (attempt 7). Each row's before and after is
in the README; the rows that moved beyond rounding moved for a change of this round (the settled
band reading, the ISF kicks' coverage, FB's buffer, the lock run from the hand-over), not for
spread. On 2 cores at the same CPU this is about 75 minutes of wall, if the benches' parallel
jobs keep both cores busy; not run on a 2-core machine.

**Whole sign-off after the review's repairs** (run G of the README, the clean-clone `.ci/run` of
7404317, 2026-12-23 12:58 to 13:38, `signoff run -j 4` on 8 cores, nothing else running): SIGNOFF
OPEN, 23 of 28 items, every failing item on `signoff/pending`; 40.0 minutes wall and 142.3
CPU-minutes (140.8 user, 1.5 system): lock 47.6, model 20.9, phases 14.9, ring and pfdcp about
53, cpfilter about 3.5, tests, logic and build about 2. Against run F: the ring, model, phases and
cpfilter figures equal; the lock and pfdcp changes as above. Run H (bde39a7, tests and the review table
changed, 13:41 to 14:17): every figure of run G, 35.1 minutes wall, 124.7 CPU-minutes, exit 0.

**The 180 core-minute aim missed again, 242.2 CPU-minutes** (clean-clone run I of commit ed9ac71,
2026-12-23, 62.4 minutes wall, nothing else running; README, results). Against run H's 124.7: the
benches added with the ring's new rows cost about 40 (the model bench's ends of Vd 17.6 over three
corners, the ring bench's start case at slow 11.3, its bands 5 to 7 at Vd = 0 for gamma and the
divider case), and the benches that run H also ran took 1.2 to 1.4 times their earlier CPU in this
run (lock 66.4 against 47.6, phases 18.3 against 14.9). On 2 cores that is about 121 minutes, at
CI's 120. Not fixed in this run. Cutting the ends deck to the band used at /8 would save about 12
CPU-minutes but would also let `phase_margin_vd_ends` pass (its misses are on the /6 and /7 bands
at slow), so it was not done. Open: the whole run's CPU, first the lock bench's closed run and the
ring bench's corner and start runs.

**The 180 core-minute aim missed by 5.4, 185.4 CPU-minutes** (clean-clone run J of commit c900ce5,
2026-12-24, 46.1 minutes wall, nothing else running; README, results). The vground bench, new in
this run, took 9.9 CPU-minutes (two preset levels a corner, 10 ps steps) and pfdcp 17.5; the rest
ran the benches of run I, which took 242.2 for them alone, so the total moves by about a quarter
with the machine. Shortening the vground runs (fewer settle and drift cycles) would save about 2
and was not done: the cycles after the preset still carry its transient, and the drift is read on
them. Not fixed in this run; open as in run I, first the lock bench's closed run and the ring
bench's corner and start runs.

**The 180 core-minute aim missed by 90.1, 270.1 CPU-minutes** (clean-clone run K of commit
b59f3aa, 2026-12-24, 69.1 minutes wall, nothing else running beside it but short scripts; README,
results). The commit added five short cycles to the pfd deck (31 to 39 CPU-s a corner with them)
and moved the lock bench's closed runs (840 / 1160 / 760 ns after PFDEN against 820 / 1220 / 720);
the lock bench's ngspice took 78.2 CPU-minutes. Benches whose decks it left alone or nearly so ran
slower than in run J (vground about 12 against 9.9, pfdcp about 20 against 17.5), and the same model
and lock decks at tt ran 4 to 10 % faster in `signoff sim` beside other runs the same afternoon
(model 787 against 823 CPU-s, lock 1297 against 1423), so most of the rise is not in the decks;
the cause was not found. On 2 cores this is about 135 minutes, over CI's 120. Not fixed in this
run; open as in runs I and J, first the lock bench's closed run and the ring bench's corner and
start runs.
