# Design failures

Each failure met while designing, with its cause and fix. Block figures are from the block's
development deck in `benches/` at tt unless a corner is named; loop figures are from
`benches/pll.py` runs.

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

## bias

**Runs aborted on multi-finger devices.** nfet W=4 nf=2 L=1 stopped ngspice with "Dsub negative":
without `wnflag=1` ngspice picks the model bin by total width and evaluates each finger at W/nf.
Fix: every deck sets `.options wnflag=1`.

**Slow first settle.** A 40 µA NB_VI branch with 5.4 pF and a W=64 mirror settled in 220 ns at tt and
297 ns at ss, still drifting when FAST fell; 2.2 pF of PMOS gate made a 45 ns tail in the core's loop.
Fix: a 20 µA branch, 2.7 pF and 196 kΩ (172 ns at tt, 212 ns at ss).

**Reference current 14 % low.** R1 sized by the square law gave 8.6 µA; the core runs in moderate
inversion with body effect. Fix: R1 = 8.7 kΩ.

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
