# zinjectdramclock datasheet

The IP multiplies a 100 MHz reference by 6, 7 or 8 and gives four phases of the result, CLK0,
CLK90, CLK180 and CLK270, a quarter cycle apart, for the clock and strobe of a DRAM interface PHY.
It runs from one 1.8 V supply (1.71 to 1.89 V) over −40 to 105 °C on SKY130. It is two parts: the
analog macro (`spice/pll.spice`, transistor schematics in `cells/`) and the control logic (`rtl/`,
SystemVerilog, clocked by REF), which the chip team synthesises with its own logic for now; the
stock-flow run of the logic is not done yet (`flow_*` in `signoff/pending`).

Every figure below names the run that made it and whether it comes from the model, the transistor
schematic (with junction areas and estimated wire loads, in ngspice 45 with the kit's models) or
the extracted layout. Nothing has been extracted yet: the ring is redesigned first (random jitter
and quadrature), and then drawn (`ring_layout` in `signoff/pending`). Random jitter and phase
noise are estimates of the model and are labelled so. The specification's rows and their state are in the README's results table.

## Pins

### At the IP's boundary (control logic and analog macro together)

| pin | dir | function |
|---|---|---|
| REF | in | 100 MHz reference, CMOS levels, duty 25 to 80 %; also PCLK of the register port |
| RSTN | in | reset, active low, asserted asynchronously, released on REF |
| PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[31:0] | in | APB3 register port (byte addresses) |
| PRDATA[31:0], PREADY, PSLVERR | out | APB3; PREADY is always 1; PSLVERR on a refused transfer |
| CLK0, CLK90, CLK180, CLK270 | out | CMOS clocks, each for a `sky130_fd_sc_hd__clkbuf_8` and 30 fF of wire; gated low until LOCK unless OE_FORCE |
| LOCK | out | lock flag for the PHY, equal to STATUS.LOCK |
| VDD, VSS | supply | 1.8 V and ground |

### Between the control logic and the analog macro

| pin | from | function |
|---|---|---|
| EN | logic | bias and ring enable (1 = on) |
| FAST | logic | 1 bypasses the ring line's filter while the bias settles |
| LOOPEN | logic | 1 closes the loop; 0 shorts C1 and C2 (Vd = 0) and parks the pump's CM loop |
| PFDEN | logic | 1 enables the phase detector; 0 holds UP = DN = 0 |
| B0, B1, B2 | logic | ring band, binary, B2 the MSB |
| R6, R7, R8 | logic | ratio, one-hot |
| D0 to D3 | logic | duty trim of the four outputs, two's complement (D3 weighs −8); 0000 is no trim |
| OE | logic | output enable, applied on each phase's own low level |
| FBL | macro | divider output, the logic's branch of the divider's clock buffer (the phase detector has its own branch inside the macro). It is benched with one kit flip-flop's clock pin and 30 fF of route (60 fF in development runs, no sample's static phase error moved by more than 0.76 ps); the logic clocks about 36 flip-flops on FB, so its synthesis must drive them through a clock buffer or tree from FBL, not from FBL directly |
| PERR | macro | 1 for a cycle whose UP or DN pulse outlasted the detector's window |

## Registers

Every register is 32 bits wide; unlisted bits read 0 and ignore writes. A transfer to an address
whose two low bits are not zero is refused with PSLVERR.

| addr | register | bits | field | reset | access |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | EN | 1 | rw |
| | | 2:1 | RATIO: 0 = ÷6, 1 = ÷7, 2 = ÷8 | 2 | rw |
| | | 3 | RESTART | 0 | w, self-clearing, reads 0 |
| | | 4 | AUTO_RELOCK | 1 | rw |
| | | 5 | OE_FORCE | 0 | rw |
| 0x4 | BAND | 2:0 | BAND, used instead of the search when OVERRIDE = 1 | 0 | rw |
| | | 4 | OVERRIDE | 0 | rw |
| 0x8 | DUTY | 3:0 | TRIM, two's complement, to all four phase buffers | 0 | rw |
| 0xC | STATUS | 0 | LOCK | 0 | r |
| | | 1 | FAIL | 0 | r |
| | | 3:2 | CAUSE: 0 = lock lost after two relocks, 1 = band low, 2 = band high, 3 = no FB | 0 | r |
| | | 4 | LOL, sticky | 0 | r, write 1 to clear |
| | | 5 | REFLOST, sticky, cleared with LOL | 0 | r |
| | | 10:8 | BAND_NOW (the band in use) | 4 | r |
| | | 14:12 | STATE: 0 off, 1 bias, 2 search, 3 acquire, 4 locked, 5 holdover, 6 fail, 7 retry | 1 | r |

A CTRL write with RATIO = 3 is refused as a whole: PSLVERR is set and CTRL keeps its old value. A
CTRL write restarts the sequence when it sets RESTART, changes RATIO or sets EN from 0; any BAND
write restarts it. EN = 0 holds everything off.

## Start-up sequence

Lock time runs from RSTN release; EN resets to 1, so no write is needed at ÷8. At ÷6 or ÷7 write
CTRL.RATIO, which restarts the sequence. Times are REF cycles of 10 ns.

| step | cycles | what happens |
|---|---|---|
| reset release | 1 to 2 | the synchroniser releases on the second REF edge after RSTN rises |
| bias | 32 | EN = 1, FAST = 1, B = 4, loop open |
| search | 3 × 40 | binary search over B: per step 8 cycles to settle and a 32-cycle count of FB against 32 |
| neighbour | 40 | the band on the other side of the target is counted too, and the band nearer 32 is kept |
| reach | 0 | a kept band counting more than 8 from 32 fails with its cause, loop open, outputs gated |
| close | 1 | LOOPEN = 1, PFDEN one cycle later |
| lock | 32 + 3 | LOCK after 32 consecutive cycles with PERR = 0 and the FB − REF edge count within ±1 |

At ÷8 the loop closes 1.94 µs after RSTN release. Loss of lock is a cycle slip (the FB − REF count
reaching ±2) or PERR on 64 consecutive REF edges; a shorter PERR burst, as the loop makes while it
corrects a phase step of a whole output cycle, keeps LOCK. With AUTO_RELOCK the search runs again,
at most twice in a row; the next loss fails with CAUSE = 0. The relock count clears once LOCK has
held for 4096 REF cycles (41 µs), so losses far apart never add up to FAIL unless REF drops out
for 5 pulses or more between them (the watchdog's holdover drops LOCK and restarts that time). With no FB edge in a
search window the sequencer drops EN for 4 cycles (FAST = 1), biases again and recounts once before
it fails with CAUSE = 3.

The logic counts FB edges between REF's falling edges, away from FB's edges in lock, which is why
REF's duty must lie between 25 and 80 % (the logic bench holds gaps at both ends; at 20 % a
development run read a one-pulse gap as a slip). A REF pulse that is missing while locked puts two or
more FB edges into one interval with PERR clear before it: that is a REF gap, not a slip. LOCK and
OE stay high, the band and the loop are kept, no search runs and no relock is counted; once PERR
has been clear for 8 cycles STATUS shows REFLOST (without LOL). Note that the loop gives back the
missing cycle: in the logic bench (model parameters, FB jittered ±100 ps, run G) a gap of one or
two pulses gave a peak phase error of about 6 ns at the phase detector and ran the ring up to 17 %
(tt) and 21 % (fast) slow for a few REF cycles, with PERR on for 34 to 40 REF edges, so the PHY
sees that excursion on its clock. A second gap within about 50 REF cycles of the first is not told
from a slip: one pulse more rides through with it, two or more give LOL and a search without
REFLOST. If REF stops for longer, a watchdog clocked by FB drops PFDEN and LOCK on
the 7th FB edge without REF so that the integrator holds Vd; when REF returns the loop resumes on
the same band (STATUS shows LOL and REFLOST). Gaps of 1 and 2 pulses always ride through, 5 or more
always take the watchdog's holdover, and 3 or 4 take either, depending on where FB sits against
REF. `rtl/README.md` has the state table, the gap rules and the clock crossings for synthesis.

## Figures of the analog macro

From the transistor schematics (no extraction yet), each from run K, the clean-clone `.ci/run` of
commit b59f3aa (2026-12-24 16:42 to 17:51, `signoff run signoff/pll.toml`; README, results),
unless named. Between run J (commit c900ce5) and run K the PFD's reset changed and the model took
the pump's gain near lock (review X2): the loop, lock, static phase error, vground and jitter
figures moved; the ring, phases and cpfilter benches, which hold no PFD, gave run J's figures. The
README's results table gives the rows as run K judged them, with run J's beside them. The ring
and phases benches gave the same figures in run F, the clean-clone run of cfd6004.

### Ring: bands, pushing and drift (ring bench)

The corner run starts from the settled operating point with EN = FAST = 1 and reads every band
with the ring and the phase buffers' bias settled; point runs at ±0.4 V at each end of
temperature and supply on the bands the search can keep (benches/ring.py).

| corner | band 0 at −0.4 V | band 7 at +0.4 V | overlap | Kvco/f, band 0 to 7 | pushing | fixed-band drift, −40 to 105 °C | worst hold `drift_vd_v` | vco power |
|---|---|---|---|---|---|---|---|---|
| tt | 309.8 MHz | 1793.3 MHz | 78.9 % | 0.92 to 0.76 /V | 0.43 %/% | 3.5 % | 0.055 V | 1.86 mW |
| slow | 284.5 MHz | 1429.3 MHz | 77.5 % | 0.86 to 0.72 /V | 0.46 %/% | −3.4 % | 0.163 V | 1.39 mW |
| fast | 343.0 MHz | 2288.0 MHz | 80.5 % | 0.91 to 0.83 /V | 0.44 %/% | 4.5 % | 0.178 V | 2.42 mW |

Pushing is the frequency change per % of VDD on a fixed band and Vd (worst of bands 0 to 4 over
1.71 to 1.89 V at each temperature end), over the plan's 0.3 %/% (three attempts in
`docs/failures.md`). The fixed-band drift is the change of a band at Vd = 0 from −40 to 105 °C;
`drift_vd_v` is the largest |Vd| that holds 600, 700 and 800 MHz on the band the search keeps at
either end of the temperature or supply range (at most 0.4 V). Run E, before the settled start,
read band 7 at +0.4 V 1.2 to 2.1 % higher (1828.2 / 1460.7 / 2316.8 MHz) while the buffers' bias
still settled. Bands: see the tuning curves in the README. The divider counted every FB period
of the ring bench's checks (71 / 58 / 78 periods, to band 7's top at ÷6, ÷7, ÷8). The schematic
band 7 top at slow, 1429 MHz, is short of the 1780 MHz that an extraction factor of 0.45 asks for
(plan U4): the ring's redesign and the drawn ring's work re-centre the bands.

### Ring: gamma, start from FAST, divider at the top (ring bench)

From run J (runs I and K gave the same); development runs of the ring bench before run I (`signoff sim signoff/pll.toml ring`,
schematic, 2026-12-23 15:51 to 16:40) gave the same figures.

- gamma (f ∝ IREP^γ over −0.4 to 0 V and 0 to +0.4 V, every band, every corner): no value. The
  present vco's IREP copies a DC unit only and moved 0.0 to 2.9 % with Vd (|ln ratio| under the
  bench's 0.05 floor) at tt, slow and fast, so the bench refuses each gamma and says why.
- Start case (slow: ss, 1.71 V, −40 and 105 °C; EN with FAST at 5 ns, FAST low 32 REF cycles later,
  60 ps steps in both runs): worst band at FAST's fall +0.88 / +1.18 % from its settled frequency,
  band 4 over the search's first count −0.26 / −0.32 %; `start_settled_pct` 1.18 % against 0.5 %,
  missed (`docs/failures.md`, ring bench).
- Divider at the top (fast: ff, 1.89 V, −40 °C): one clock buffer and the divider on their loads,
  fed at 3355.7 MHz (1.1 × 4/3 × band 7's 2288.0 MHz at +0.4 V) between S2P's 1.320 and 1.884 V
  from the corner run: 0 errors over 22 FB periods at ÷8, ÷6 and ÷7 (`divider_top`, met).

### Ring: candidate cores for the redesign (development runs, not the product)

The present CML ring sets its frequency through a replica loop that copies small currents onto
it, and its low swing sets both its noise and its spacing error. Its figure of merit from the
model bench's ring-node noise at slow is −141.1 dBc/Hz (L(1 MHz) −84.4 dBc/Hz free running at 805.7 MHz, vco 1.41 mW; runs J and K, an estimate), against the −152 dBc/Hz that the jitter
budget plans for the ring. Two cores whose frequency is set only by filtered, degenerated band
units were built and measured on short decks and the ring, model and phases benches (schematic,
2026-12-23; `docs/failures.md`, vco, has every figure and deck):

| core | pushing | fixed-band drift, −40 to 105 °C | `ring_drift` | γ | band 7 at +0.4 V, ss, 1.71 V, no wire, −40 / 105 °C | latched DC state | quadrature | verdict |
|---|---|---|---|---|---|---|---|---|
| full-swing current-starved (slow) | 1.81 %/% | 46 % | 0.818 V | 0.45 to 0.78 | 1604 / 1626 MHz (1693 / 1712 at the raised scale, 1778 needed) | yes, ff 1.89 V 105 °C | 4 of 12 samples measured | no-go |
| symmetric load, first version (tt) | 0.90 %/% | 31.2 % | 0.855 V | 0.72 to 0.83 below Vd = 0 | 1460 / 1594 MHz (raised scale not run) | none seen | −17.4..18.1 ps, 3σ of 12 | not kept yet |

Neither figure of merit was measured: both cores' control paths responded slower than the model
bench's 8 ns bound. The product keeps the CML ring until a core meets the drift, pushing, jitter
and quadrature rows.

### Pump and filter in lock (vground bench)

In lock the pump's pulses last about the PFD's reset delay, 2 % of each REF cycle, and its switched
common-mode loop reaches INP and INN only then. Between the pulses a common-mode hold in `cp` keeps
the virtual grounds' common mode near VCM: a pair compares SENP and SENN with VCM and drives a matched P source
and N sink on each of INP and INN (about 0.5 µA each at balance, a range of about ±IREP/16). Its
sources' and sinks' mismatch is its only differential part, and the pfdcp bench's static phase
error includes it (README, results). The bench runs the PFD, pump, op-amp and filter with REF and
FB in phase (each through a kit clock buffer, IREP from a replica that draws 1.16 to 1.19 times the
vco's own), presets the virtual grounds' common mode at levels 50 mV apart, starting at VCM, and
finds where its drift stops; the gain is the filter's charge per ps of FB − REF, with FB 40 ps
early and 40 ps late, at that level over the same at VCM.

| corner | drift at VCM | rest level from VCM (row ±50 mV) | gain at rest / at VCM (row 0.9 to 1.1) | gain at VCM |
|---|---|---|---|---|
| tt | −0.93 mV/µs | −2.1 mV | 0.999 | 21.4 µV of C1 a ps |
| slow | −0.24 mV/µs | −1.7 mV | 1.000 | 14.9 µV of C1 a ps |
| fast | −2.30 mV/µs | −3.0 mV | 0.998 | 30.0 µV of C1 a ps |

At the crossings (`signoff sim ... vground --at`, 2026-12-24, development runs on the PFD of run J)
the rest level was −6.0 mV at ss, 1.71 V, −40 °C and −8.5 mV at ff, 1.71 V, 105 °C; not run again
on run K's PFD. Run J's PFD gave 33.1 / 24.4 / 45.1 µV of C1 a ps at VCM, its excess near lock
(`docs/failures.md`, pfd).

### Loop (model bench, model measured on the transistors)

| corner | bw_mhz (bands used at ÷6 / ÷7 / ÷8) | bands 0 and 7 as if used | phase margin | lock_us ÷6 / ÷7 / ÷8 |
|---|---|---|---|---|
| tt | 6.65 / 6.44 / 6.13 (bands 1, 2, 3) | 6.80 / 5.22 | 56.2 to 57.7° | 2.68 / 2.42 / 2.57 |
| slow | 5.34 / 4.98 / 4.74 (bands 2, 3, 4) | 5.75 / 4.46 | 54.9 to 57.0° | 2.48 / 2.85 / 2.84 |
| fast | 6.31 / 6.94 / 7.30 (bands 0, 1, 2) | 7.12 / 6.10 | 57.5 to 57.9° | 2.72 / 2.73 / 2.66 |

`bw_mhz` is the closed-loop −3 dB bandwidth of H(s) (review R6), not the open loop's crossover.
The model's Icp is the PFD and pump's gain near lock, 11.47 / 9.04 / 14.23 µA at tt / slow /
fast, 1.105 / 1.118 / 1.102 times the pump's DC current (project row `pump_gain_lock`, 0.8 to
1.2; run J's circuit read 1.68 at tt and 1.64 at fast, `docs/failures.md`, pfd).

`lock_us` is from RSTN release to LOCK, the control logic in Icarus closed around the model's
event-driven plant. Random jitter at slow, 10 kHz to 50 MHz at 800 MHz, is an estimate: 46.75 ps
rms, over the 8 ps row; by source: vco bias and V-to-I 42.6, ring white 14.6, bias line 11.9, ring
flicker 3.3, R3 2.1, op-amp 1.4, pump 1.0 ps (its common-mode hold counted at all times, the
switched pump for its duty). The ring's impulse sensitivity is measured with
charge kicks placed from the ISF run's own edges, which covered 0.936 of the cycle (a run under
0.9 is refused); before, they covered about a quarter of it (model bench development runs of
2026-12-22: ring white 8.8 and flicker 6.6 ps, 48.3 in all; run E 48.2).

The ring nodes' white part of that estimate has one cross-check by a run with noise in it
(`make noise-check CORNER=slow`, `benches/ring_noise.py`, 2026-12-23, development header ss,
1.71 V, 105 °C, band 4, Vd = +0.0316 V, FAST = 0, seed 1). Each of the eight ring nodes gets a
seeded Gaussian current (`trrandom`, held 62.5 ps, maximum step 12.5 ps) sized from the mean over
the cycle of the white `.noise` current into S1P (2.62e-23 A²/Hz); 1200 cycles beside the same
deck with the sources at zero give the edges' k-cycle jitter, c = 4.85e-24 s² a cycle (k = 4 to
20), and L(1 MHz) = f0³·c/f² = −86.0 dBc/Hz. The impulse sensitivity with the same stationary
noise gives −84.5 dBc/Hz: the transient reads 1.5 dB lower. The run's two halves read +0.9 and
−1.1 dB from the whole, and fits over k = 1 to 10 and 4 to 40 read −85.7 and −86.6 dBc/Hz, so the
difference lies about at the run's statistical spread. Both are estimates; the transient leaves out
flicker, the shared bias nodes' noise (frequency modulation in the model, the largest term) and the
noise's variation over the cycle (the model bench's own, cycle-varying figure is −85.3 dBc/Hz). One
seed and one corner were run; 70.4 CPU-minutes in all (the noisy and quiet runs 66.5).

At the ends of `ring_drift`'s Vd (run K, the band used at each ratio, Kvco/f there times the target
and Icp from IREP there): the loop gain moves to 1.52 to 1.83 times the calibrated point's at
Vd = −0.4 V and 0.57 to 0.76 times at +0.4 V, because the present vco's IREP copies a DC unit only.
`bw_end_mhz` is 10.29 to 10.44 / 8.37 to 8.80 / 10.43 to 11.19 MHz at −0.4 V and 3.58 to 3.92 /
2.79 to 2.97 / 4.61 to 4.78 MHz at +0.4 V (tt / slow / fast), and `pm_end_deg` 47.3° at slow on
the ÷6 band at −0.4 V (50.0° at tt, 53.9° at fast, met there), so the project rows
`loop_bandwidth_vd_ends` and `phase_margin_vd_ends` are missed (pending) until the vco's IREP
copies a whole unit.

### Lock from the hand-over, power and phases

The lock bench starts where the sequencer hands over: the bench searches the band as the RTL does
(each band tried measured at Vd = 0 on its own ring deck, its 32-cycle FB count at ÷8 taken from
that frequency, the binary search from band 4 and the nearer of the two neighbours kept), then
runs the whole macro from the operating point with LOOPEN = 0 (Vd = 0 on that band), LOOPEN rising at 43.5 ns and PFDEN a REF cycle later, REF's first edge at 3 ns and
no preset of Vd. The run ends once the last 20 REF compares lie within ±60 ps and span at most
10 ps (1.6 µs at most); the settling residue is read on those 20 cycles, `dj_pp_ps` and power on
their last 10.
The model is given the same start (the ring's frequency offset measured between LOOPEN and PFDEN,
and the first compare's phase error), and `model_err_pct` is its largest difference from the
transistors over the run, as a share of the run's largest excursion.

| corner | band kept | offset at hand-over | first phase error | PERR held | within ±60 ps after PFDEN | run after PFDEN | model error | `dj_pp_ps` | residue | power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | +1.10 % | −5.57 ns | 27 cycles | 560 ns | 840 ns | 7.19 % | 0.91 ps | 20.0 ps | 6.83 mW |
| slow | 4 | −2.34 % | −2.02 ns | 41 cycles | 780 ns | 1160 ns | 13.65 % | 0.31 ps | 11.9 ps | 5.80 mW |
| fast | 2 | −0.93 % | −7.23 ns | 40 cycles | 490 ns | 760 ns | 7.80 % | 1.99 ps | 1.2 ps | 8.79 mW |

The model takes the pump's gain near lock, which the acquisition's long pulses do not see (they
see the DC current, 10 to 12 % lower), so `model_agreement` over the hand-over's excursion reads
more than in run J (4.70 / 5.32 / 6.47 %, the model then on the DC current and the earlier PFD).

Locked at every corner (800 MHz within 0.1 % and the phase error inside ±60 ps), PERR 1 during
the acquisition and 0 in lock. In the logic, PERR during the acquisition only restarts the 32
clean cycles that LOCK waits for (the 64-edge PERR rule applies once LOCK is set), and the
sequencer fails an acquisition without LOCK within 256 REF cycles of LOOPEN. The lock bench runs
no logic, so this is read from its PERR trace, not run: PERR was last high 38 / 49 / 40 REF cycles
after PFDEN at tt / slow / fast (run K's waveforms, counted at REF edges; run G's read 29 / 38 /
35 before the PERR window moved, `docs/failures.md`, pfd), well
inside 256 less the 32 clean cycles and the synchroniser's 2. Reference-induced jitter is
`dj_pp_ps` at slow, 0.31 ps peak to peak (row ≤ 18 ps). The residue is the mean phase error over the last 20 cycles; over them it still falls
by 3.0 / 5.1 / 1.6 ps per 100 ns at tt / slow / fast (a straight line through run G's traces), so
it is an upper figure of the settled error. The bench halts its run to check the settling, and
a halt restarts the integration: run F, with one check more, read `dj_pp_ps` 2.07 / 1.01 / 3.18
ps and the residue at fast 6.0 ps. Power is the analog macro at 800 MHz without the logic. The
lock transient at tt with the model over it is in the README.

The phases bench (12 mismatch samples a corner): duty 48.4 to 50.8 % at tt, 50.4 to 51.7 % at
slow and 47.8 to 49.0 % at fast (mean ± 3σ of the worst output), met; quadrature −21.1 to +23.5,
−16.1 to +20.6 and −27.4 to +23.2 ps against ±12 ps, missed (the ring's own spacing; the ring's
redesign is the next piece of work). Each sample starts from the operating point with its
buffers' OE flops held by switches that open 1 ps into the transient, never an `.ic`, with two
starts tried in turn (benches/phases.py). The four phase buffers draw 0.54 to 0.56 mW at tt (0.47
to 0.50 at slow, 0.69 to 0.71 at fast) over the 12 samples.

## The model, for the chip team

The phase-domain model is the Python package `model/` (numpy, scipy, control). Its parameters for a
corner are one JSON file (`model/corners/tt.json`, `slow.json`, `fast.json`), written by the model
bench from transistor measurements at that corner (`benches/loop.py model --write-params FILE`;
each file's `source` field names the run). It holds Z(s) of the active filter with b and τ2, the
loop gain K = 2·Icp·Kvco·R3/N, the third-order closed-loop H(s) with the PFD's sampling delay and the
V-to-I pole, the noise by source, and an event-driven plant (`model/plant.py`) that the logic bench
closes its loop around. Its Icp (`icp_a`) is the PFD and pump's gain near lock: the charge each
side per second of FB − REF at −40 to +40 ps (the model bench's pfd deck, outputs held at VDD/2),
1.10 to 1.12 times the pump's DC current (project row `pump_gain_lock`).

In Python, from the project's root (the parameter file of a corner, a band and a ratio):

    from model.params import LoopParams
    from model.loop import figures, phase_step_response
    p = LoopParams.from_json(open("model/corners/tt.json").read())
    print(figures(p, band=1, ratio=8))    # K, b, fz, fp, crossover, delay, bw_mhz, pm_deg, peaking

With `model/corners/tt.json` as committed (written by the model bench at tt, the run its `source`
field names; the model benches of run K measured the same values at all three corners) this
prints bw 6.65 / 5.67 / 4.93 MHz and PM 56.4 / 57.4 / 57.9° on band 1 at ÷6 / ÷7 / ÷8 (each ratio taken on band 1 here to show the call; the bench takes each
ratio on the band that the search would keep). `phase_step_response` gives the loop's answer to a
phase step at REF edges, `model/noise.py` the phase noise by source, and
`python3 tb/locktime.py model/corners/tt.json FOLDER 6 7 8` runs the control logic in Icarus around
the event-driven plant and prints the lock time at each ratio. To measure the parameters again on
the transistors at a corner: `make bench BENCH=model CORNER=slow` (it writes them with
`--write-params`).
