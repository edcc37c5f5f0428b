# Design review

The plan was reviewed before design work by reading only the requirements and the plan. Its ten
findings (R1 to R10) and the cases of a second reading (S1, S2) are listed below with the test or
run that covers each and where it stands now. "Built" means the fix is in the circuit or bench
named; a case whose test belongs to a part not written yet says which part brings it, and that part
stands in `signoff/pending`.

| id | failing case | severity | fix | test or run | status |
|---|---|---|---|---|---|
| R1 | The band search kept the band below the target, which ±0.4 V can't reach, and FAIL was checked only at bands 0 and 7 | loop never locks | Count the neighbour and keep the band nearer 32, FAIL at any band, a reach rule with drift and overshoot | Logic bench cases between band centres; ring bench worst residual; model cold start | The lock bench picks the band nearest the target at Vd = 0, the same rule. Logic, ring bench and model not built (pending) |
| R2 | A frequency-only lock detector flagged LOCK on a railed, slipping loop | false LOCK | PERR from the PFD for a pulse longer than 0.5 ns; LOCK after 32 clean cycles; `locked` defined on phase error | Lock bench `locked`; `perr_at_step` and `perr_in_lock`; logic bench slipping case | PERR built in `pfd` (dev_pfd: 0 aligned and at 200 ps, 1 at 1 ns at tt, ss and ff). `locked` built. Logic not built (pending) |
| R3 | Drift after calibration unbudgeted; relock swept the live clock | PHY clock disturbed | Drift in the reach rule, fixed-band drift printed, OE glitch-free, two relocks at most | Model run calibrated cold and held hot; logic relock case; phases bench with OE toggled | OE synchronised on the buffer's own low phase in `phbuf`. Drift run, logic and phases bench not built (pending) |
| R4 | A stopped REF or FB froze the status or hung the sequencer | hang | Gray FB counter sampled in REF; FB-clocked REF watchdog | Logic bench: FB dead from reset, REF stopped and restored | Logic not built (pending) |
| R5 | The pump's and the op-amp's CM loops fought while the filter was shorted, kicking Vd at hand-over | Vd step at LOOPEN | Pump CM loop parked while LOOPEN = 0; PFDEN one cycle after LOOPEN | cpfilter bench hand-over case at slow and fast | Parking built in `cp` (dev_cp at tt). cpfilter bench not built (pending) |
| R6 | Loop gain counted (b−1)/b twice; bandwidth undefined; pump current did not track the ring | bandwidth off its row | K = 2·Icp·Kvco·R3/N; `bw_mhz` is the −3 dB bandwidth of H(s); Icp mirrored from the ring's IREP | Model unit test of H(s) against G/(1+G); model rows at every corner and ratio | IREP and the 1:1 pump mirror built. Model not built (pending) |
| R7 | The sequencer waited less than the bias needed, and EN reset to 0 | lock waits on a write | FAST bypass for 32 cycles; EN resets to 1 | Logic bench reset-to-LOCK with no writes | `bias` settles in 150 to 172 ns with FAST at tt (dev_bias). Logic not built (pending) |
| R8 | The PFD had a receiver on REF only | static phase error | Identical receivers on REF and FB | pfdcp bench at every corner | Matched receivers built in `pfd`. pfdcp bench not built (pending) |
| R9 | The first paper's pump-headroom measure reads the op-amp's swing on this filter | wrong figure | Transient measure with alternating full-width pulses, CM held within 0.5 % | cpfilter bench | Not built (pending) |
| R10 | Bias noise on the ring current missing from the jitter budget | jitter over its row | Ring line RC-filtered near 0.3 MHz with FAST bypass; band switches on the drain side | Model jitter by source at slow, from `.noise` of bias and vco | Filter built in `bias` (320 kHz at tt, dev_bias), drain-side switches in `vco`. Model not built (pending) |
| S1 | Calibrated at −40 °C and warmed to 105 °C on one band, the ring current moves far more than the 4 % that the reach rule allows, Vd needs more than ±0.5 V, and no row judges it | lock lost in use | A gated row for fixed-band drift over temperature and supply, the supply term in the reach rule, and a ring current that meets it | Ring bench fixed-band drift, as a row of the project's own | Holds for the plan, though smaller than the case's factor of 2 here: the bias cell's line current moves from 8.0 to 12.0 µA between −40 and 105 °C at tt (dev_bias operating points), about ±20 %, five times the 4 % allowed. Ring bench not built (pending, `ring_drift`) |
| S2 | LOCK depends on PERR, which no transistor bench checked: a PERR stuck at 1 or 0 passes every row | LOCK never set, or set falsely | The lock run also requires PERR = 1 during the 1 ns step and PERR = 0 over the last 20 cycles | Lock bench `perr_at_step` and `perr_in_lock`, rows `lock_perr_step` and `lock_perr_settled` | Built: 1 and 0 at tt, slow and fast (README, run 1). The PERR window itself moves with corner: the pfd deck puts its threshold at 0.49 to 0.52 ns at tt, about 0.67 to 0.74 ns at ss and 0.35 to 0.39 ns at ff, against lock pulses of 171 to 266 ps; the model will take it per corner (pending) |
