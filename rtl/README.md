# Control logic

The control logic starts the loop from reset, searches the ring's band, closes the loop, flags
lock and watches for its loss. It is synthesisable SystemVerilog in five modules, clocked by REF
(100 MHz) except for the FB counter and the REF watchdog, which run on FB, and the first flop
of the FB count's synchroniser, which samples on REF's falling edge.

| module | file | contents |
|---|---|---|
| `pll_ctrl` | `pll_ctrl.sv` | top: reset synchroniser on REF, output gating by the watchdog |
| `pll_seq` | `pll_seq.sv` | start-up sequencer, binary band search, no-FB retry, relock |
| `pll_fcount` | `pll_fcount.sv` | free-running Gray count of FB, sampled into REF by two flops (the first on REF's falling edge); REF watchdog on FB with its own reset synchroniser |
| `pll_lockdet` | `pll_lockdet.sv` | lock and loss-of-lock detector, REF-gap detector, PERR synchroniser |
| `pll_regs` | `pll_regs.sv` | APB3 slave on REF |

## Ports of `pll_ctrl`

| port | dir | width | meaning |
|---|---|---|---|
| REF | in | 1 | reference clock, also PCLK of the APB3 port |
| FB | in | 1 | divider output |
| PERR | in | 1 | PFD's long-pulse flag (asynchronous to REF; synchronised here) |
| RSTN | in | 1 | reset, asserted asynchronously, released on REF (and on FB for the FB domain) |
| PSEL, PENABLE, PWRITE | in | 1 | APB3 |
| PADDR | in | 4 | byte address |
| PWDATA | in | 32 | write data |
| PRDATA | out | 32 | read data, 0 while PSEL is low |
| PREADY | out | 1 | always 1 (no wait states) |
| PSLVERR | out | 1 | refused transfer (see below) |
| EN | out | 1 | bias and ring enable |
| FAST | out | 1 | ring-line filter bypass, high while the bias settles |
| LOOPEN | out | 1 | filter released (low: C1 and C2 shorted, Vd = 0) |
| PFDEN | out | 1 | PFD enable |
| B | out | 3 | band |
| R6, R7, R8 | out | 1 | divider modulus, one-hot |
| D | out | 4 | duty trim, signed, to all phase buffers |
| OE | out | 1 | phase-buffer output enable: LOCK, or OE_FORCE |
| LOCK | out | 1 | lock flag for the PHY, equal to STATUS.LOCK |

## Registers

Every register is 32 bits wide; unlisted bits read 0 and ignore writes. A transfer to an address
whose two low bits are not zero is refused with PSLVERR.

| addr | register | bits | field | reset | access |
|---|---|---|---|---|---|
| 0x0 | CTRL | 0 | EN | 1 | rw |
| | | 2:1 | RATIO: 0 = /6, 1 = /7, 2 = /8 | 2 | rw |
| | | 3 | RESTART | 0 | w, self-clearing, reads 0 |
| | | 4 | AUTO_RELOCK | 1 | rw |
| | | 5 | OE_FORCE | 0 | rw |
| 0x4 | BAND | 2:0 | BAND, used instead of the search when OVERRIDE = 1 | 0 | rw |
| | | 4 | OVERRIDE | 0 | rw |
| 0x8 | DUTY | 3:0 | TRIM, two's complement | 0 | rw |
| 0xC | STATUS | 0 | LOCK | 0 | r |
| | | 1 | FAIL | 0 | r |
| | | 3:2 | CAUSE: 0 = lock lost after two relocks, 1 = band low, 2 = band high, 3 = no FB | 0 | r |
| | | 4 | LOL, sticky | 0 | r, write 1 to clear |
| | | 5 | REFLOST, sticky, cleared with LOL | 0 | r |
| | | 10:8 | BAND_NOW (the B output) | 4 | r |
| | | 14:12 | STATE | 1 | r |

A CTRL write with RATIO = 3 is refused as a whole: PSLVERR is set and CTRL keeps its old value.
A CTRL write restarts the sequence when it sets RESTART, changes RATIO or sets EN from 0; any
BAND write restarts it. EN = 0 holds everything off (STATE 0). CAUSE 1 (band low) means that
the kept band runs too slow even at its best, so FB counts fewer than 24 in the 32-cycle window;
CAUSE 2 (band high) means it runs too fast (more than 40). REFLOST tells you that REF has
missed pulses since the last clear: with LOL, the watchdog held the loop over; without LOL, a
short gap was ridden through with LOCK kept (see REF gaps; a second gap of two pulses within
about 50 cycles of the first shows as LOL without REFLOST). Writing 1 to bit 4 clears both.

| STATE | name | outputs |
|---|---|---|
| 0 | off | EN = 0, everything low |
| 1 | bias | FAST = 1, loop open |
| 2 | search | loop open, B on trial |
| 3 | acquire | LOOPEN = 1, PFDEN from the next cycle |
| 4 | locked | LOCK = 1; also while a short REF gap is ridden through |
| 5 | holdover | REF lost: PFDEN = 0, LOOPEN = 1, band kept |
| 6 | fail | loop open, OE = OE_FORCE, sequence stopped until a restart |
| 7 | retry | EN = 0 and FAST = 1 for 4 cycles (no FB seen) |

## Start-up sequence

Lock time runs from RSTN release. EN resets to 1, so no register write is needed at /8; at /6
or /7 you write RATIO, which restarts the sequence. Times are REF cycles (10 ns).

| step | cycles | what happens |
|---|---|---|
| reset release | 1 to 2 | the synchroniser releases on the second REF edge after RSTN rises |
| bias | 32 | EN = 1, FAST = 1, B = 4, loop open |
| search | 3 × 40 | binary search over B: per step 8 cycles to settle and a 32-cycle count of FB, against 32 at every ratio; a count above 32 clears the bit on trial |
| neighbour | 40 | the band on the other side of the target from the last trial is counted, and the band nearer 32 is kept (a tie keeps the lower); skipped when band 7 still counts 32 or less |
| reach | 0 | a kept band counting more than 8 from 32 (25 %) fails with its cause, loop open, outputs gated |
| close | 1 | LOOPEN = 1, PFDEN one cycle later |
| lock | 32 + 3 | LOCK after 32 consecutive cycles with PERR = 0 and the running FB − REF edge difference within ±1, plus 2 cycles of PERR synchroniser and 1 of state |

The reach of 8 counts is the 33 % that |Vd| = 0.4 V moves the ring at Vg ≈ 1.2 V, less one count
of the search and the acquisition overshoot. Without a lock within 256 cycles of LOOPEN the
sequencer counts it as a loss of lock. At /8 the loop closes 194 REF cycles (1.94 µs) after
RSTN release, whatever the loop; LOCK follows 35 cycles after the loop has settled within PERR's
window. The lock time at each corner is the model bench's `lock_us`.

With BAND.OVERRIDE = 1 the search is skipped: B holds BAND from the restart on and the loop
closes after the bias.

## No FB

A count below 4 in any search window means no FB. The first time, the sequencer drops EN for 4
cycles (with FAST = 1, so that the ring line's filter is discharged and recharged as at a cold
start), biases again for 32 cycles and repeats the same count. A second empty count fails with
CAUSE = 3.

## Loss of lock

The detector counts FB edges between REF's falling edges. FB's Gray count is sampled on REF's
falling edge, passes a second flop on REF's next rising edge, and the logic takes the difference
of two samples, so every path after the synchroniser is a whole cycle. The first flop has REF's
low time to settle, 2 ns at 80 % duty against a whole cycle before; FB sweeps every phase during
the search, the acquisition and a gap's recovery, so that flop does go metastable. No MTBF figure
has been worked out for it (the kit's flop time constant is not at hand). In lock FB's edges sit
within PERR's ±0.55 ns of REF's rising edge, so at 50 % duty they are 4.4 ns from the sampling
edge and every interval counts exactly one. REF's duty must lie between 25 % and 80 %: at 20 %
the sampling edge comes 2 ns after REF's rise, inside the loop's swing while it gives back a
missing cycle, and a development run of the `gap_late` case at 20 % duty read its one-pulse gap
as a slip (LOL and a search). The logic bench's `gap_*_duty25` and `gap_*_duty80` cases hold
both ends. A count sampled on
REF's rising edge would be ambiguous by one edge from cycle to cycle with FB jittered ±100 ps
around REF, and a missing REF pulse would then look like a slip.

In lock, a cycle slip (the running FB − REF edge difference reaching ±2) or PERR on 64
consecutive REF edges clears LOCK and sets LOL. A PERR burst shorter than that, as the loop
makes while it corrects a phase step of a whole output cycle, keeps LOCK. With AUTO_RELOCK the
search runs again (without a new bias); a loss that comes when two relocks are already counted
fails with CAUSE = 0. The relock count clears once the loop has stayed locked for
LOCK_HELD_CYCLES = 4096 REF cycles (41 µs), so only losses that follow one another add up to
FAIL. A REF loss long enough for the watchdog's holdover (5 pulses or more) drops LOCK and
restarts that time, so slips far apart with such losses between them can still add up. That is about ten times the longest relock (a search of 160 cycles and up to 256 to
lock), so a relock that fails again while it settles still counts, and it is short against the
time between recovered disturbances such as temperature drift or REF faults. RESTART and
EN = 0 clear it too. Without AUTO_RELOCK the loop stays closed and LOCK returns when the
detector sees 32 clean cycles again. OE follows LOCK, so the phase outputs are gated while the
search sweeps the ring. LOCK is never 1 while FAIL is 1.

## REF gaps

A missing REF pulse puts two or more FB edges into one interval while the phase was clean. The
detector calls an interval of 2 or more FB edges a REF gap when PERR was clear on the
PERR_BEFORE = 4 REF edges before it, and a slip otherwise (the phase walked half a cycle first,
with PERR up). The edge that reads the interval is left out of that test: PERR changes a reset delay after
a REF edge, so the sample taken there still carries the compare before the gap, and the gap's
own long DN pulse reaches the detector an edge later; leaving the sample out only drops the
last clean compare before the gap.

On a gap the running difference restarts from 0 and LOCK, OE, PFDEN, the band and Vd stay as
they are: the loop rides through, no search runs and no relock is counted. The PFD pairs REF's
return with the FB edge before it and drives DN for several cycles, so the loop gives back one
FB cycle (the difference falls to −1 once) and then settles like a phase kick. Until PERR has
been clear for GAP_QUIET = 8 consecutive cycles, a difference above 0 or below −1 is a slip
(LOL, search). A frequency step large enough to slip within a cycle or two looks like a gap on
its first interval and shows as a slip within the next few. Once PERR has been clear
for 8 cycles the difference is re-zeroed and REFLOST sets, without LOL. A second gap before
then (within about 50 REF cycles of the first, while PERR is still up) is not told from a slip.
In development runs of a copy of the bench at tt (a second gap 3 to 45 cycles after a one-pulse
gap, REF at 50 %), a second gap of one pulse brought the difference back to 0 and was ridden
through with the first (REFLOST set once for both); a second gap of two pulses was a slip (LOL, a search, a relock
counted, and REFLOST not set). No case of the logic bench puts a second gap inside that time;
`gap_late` and `gap_twice` space them 3 and 10 µs apart.

The logic bench (`python3 tb/run_logic.py`, its `gap_*` cases at /8 with FB jittered ±100 ps
around REF and the model's corner parameters) gives these figures for gaps ridden through:

| corner | gap | peak phase error | REF edges with PERR | longest FB period | settled within 100 ps |
|---|---|---|---|---|---|
| tt | 1 | 5.85 ns | 40 | 12.04 ns | 0.61 µs |
| tt | 2 | 5.92 ns | 39 | 12.07 ns | 0.61 µs |
| tt | 3 (FB 0.3 ns late) | 5.85 ns | 38 | 12.32 ns | 0.60 µs |
| tt | 4 | 5.83 ns | 36 | 12.71 ns | 0.60 µs |
| slow | 1 | 1.33 ns | 11 | 10.59 ns | 0.19 µs |
| fast | 2 | 5.80 ns | 34 | 12.64 ns | 0.46 µs |

PERR is never up on 64 edges in a row, so LOCK holds. At slow a single gap is taken without
giving back a cycle. Where the cycle is given back, the ring runs up to 17 % (tt, gaps of 1
and 2) to 21 % (tt, a gap of 4; fast, a gap of 2) slow for a few REF cycles, which the PHY sees on
its clock although OE stays high. The figures are from the logic bench of the clean-clone run F
(docs/review.md) with the model's corner files of that run.

The watchdog below decides between riding through and holdover: gaps of 1 and 2 pulses always
ride through; 3 and 4 ride through or hold over depending on where FB's edges sit against REF's
at the last edge before the gap and the first after (the watchdog's two-flop synchroniser on
REF), and 5 or more always hold over. A gap during acquisition restarts the clean run.

## REF watchdog

The watchdog counts FB edges with no REF edge seen through its synchroniser. On the 7th FB edge
after the last REF edge (4 quiet FB cycles after the two-flop synchroniser) it drops PFDEN and
LOCK at once, without REF, so the integrator holds Vd. The PFD holds DN until then, so Vd moves
before the hold (about 150 mV at the typical parameters). When REF returns, STATUS shows LOL and
REFLOST, and the loop resumes on the same band through one cycle with PFDEN low; no search runs
and no relock is used. The flag in the FB domain stays set until the REF domain has seen it, so
the REF domain enters holdover before it can act on the FB count of the gap. A REF edge that
comes back on the 5th or 6th FB edge may still be inside the synchroniser at the 7th, so such a
gap may hold over (see REF gaps). If REF stops during the search, the search starts again once
REF is back.

## Clocks and crossings for synthesis

REF and FB are asynchronous clocks. The crossings are the Gray-coded FB count (FB to REF), the
Gray-coded REF count and the holdover acknowledge (REF to FB), the watchdog flag (FB to REF), and
PERR and RSTN, each through two flops. The FB count's first flop samples on REF's falling edge
and its second on the rising edge, a half-cycle flop-to-flop path with no logic between them,
which is also the first flop's time to settle. The watchdog flag also gates PFDEN, LOCK and OE
directly, without REF. There are no initial blocks, delays or latches, and every module has a
`timescale`.
