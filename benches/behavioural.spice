* Behavioural stand-ins for the leaf cells, development only

* Each subcircuit keeps its cell's name and ports, so that a development run
* can swap cells one at a time. Nothing here goes into the product.

* bias: ideal 10 uA lines into W=2 L=1 diodes, ideal VCM
.subckt bias EN FAST NB_OA NB_VI NB_BUF VCM VDD VSS
ioa VDD NB_OA 10u
xoa NB_OA NB_OA VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
ivi VDD NB_VI 10u
xvi NB_VI NB_VI VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
ibuf VDD NB_BUF 10u
xbuf NB_BUF NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1
ecm VCM VSS VDD VSS 0.5
.ends bias

* pfd: digital tri-state detector with a 200 ps reset delay
.subckt pfd REF FB EN UP UPB DN DNB PERR VDD VSS
.model pfd_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model pfd_and d_and(rise_delay=200p fall_delay=10p)
.model pfd_or d_or(rise_delay=10p fall_delay=10p)
.model pfd_inv d_inverter(rise_delay=10p fall_delay=10p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
aref [REF FB EN] [dref dfb den] pfd_adc
aone one pfd_one
azero zero pfd_zero
aenb den denb pfd_inv
arst [dup ddn] drst0 pfd_and
aor [drst0 denb] drst pfd_or
aup one dref zero drst dup dupb pfd_ff
adn one dfb zero drst ddn ddnb pfd_ff
aout [dup dupb ddn ddnb zero] [UP UPB DN DNB PERR] pfd_dac
.ends pfd

* cp: ideal steered 14 uA currents, ideal CM loop; IREP sees a resistor
.subckt cp UP UPB DN DNB INP INN IREP LOOPEN VCM VDD VSS
rrep VDD IREP 50k
bup VDD INP i = { 14u * ((v(UP) > 0.9 ? 1 : 0) - (v(DN) > 0.9 ? 1 : 0)) }
bdn INN VSS i = { 14u * ((v(UP) > 0.9 ? 1 : 0) - (v(DN) > 0.9 ? 1 : 0)) }
bcmp INP VSS i = { ((v(INP) + v(INN)) / 2 - v(VCM)) * 100u }
bcmn INN VSS i = { ((v(INP) + v(INN)) / 2 - v(VCM)) * 100u }
.ends cp

* opamp: 80 dB, single pole at 15 kHz (GBW 150 MHz), output CM at VCM
.subckt opamp INP INN OUTP OUTN NB_OA VCM VDD VSS
gin VSS X value = { 1m * (v(INP) - v(INN)) }
rx X VSS 10meg
cx X VSS 1.06p
eop OUTPI VCM X VSS 0.5
eon VCM OUTNI X VSS 0.5
rop OUTPI OUTP 100
ron OUTNI OUTN 100
.ends opamp

* lfrc: R3, C2 and C1 each side, ideal switches while LOOPEN = 0
.subckt lfrc INP INN OUTP OUTN LOOPEN VDD VSS
r3p INP XP 12.6k
c2p XP OUTN 15.8p
c1p INP OUTN 1.05p
r3n INN XN 12.6k
c2n XN OUTP 15.8p
c1n INN OUTP 1.05p
.model lf_sw sw(vt=-0.9 vh=0.1 ron=100 roff=1g)
s1p INP OUTN VSS LOOPEN lf_sw
s2p XP OUTN VSS LOOPEN lf_sw
s1n INN OUTP VSS LOOPEN lf_sw
s2n XN OUTP VSS LOOPEN lf_sw
.ends lfrc

* vco: phase integrator; f = 800 MHz + 500 MHz/V * Vd at code 3,
* 115 MHz a code; IREP sinks 14 uA * f / 800 MHz
.subckt vco VCP VCN B0 B1 B2 EN NB_VI IREP S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS
.param kvco=500e6 fmid=800e6 fstep=115e6
bf F VSS v = { fmid + fstep * ((v(B0) > 0.9 ? 1 : 0) + 2 * (v(B1) > 0.9 ? 1 : 0)
+ + 4 * (v(B2) > 0.9 ? 1 : 0) - 3) + kvco * (v(VCP) - v(VCN)) }
gph VSS PH value = { v(F) * 1e-9 * (time > 0 ? 1 : 0) }
cph PH VSS 1n
rph PH VSS 1e15
brep IREP VSS i = { 14u * v(F) / fmid }
b1p S1P VSS v = { 0.9 + 0.9 * tanh(4 * sin(6.283185307 * v(PH))) }
b1n S1N VSS v = { 0.9 - 0.9 * tanh(4 * sin(6.283185307 * v(PH))) }
b2p S2P VSS v = { 0.9 + 0.9 * tanh(4 * sin(6.283185307 * v(PH) - 0.785398163)) }
b2n S2N VSS v = { 0.9 - 0.9 * tanh(4 * sin(6.283185307 * v(PH) - 0.785398163)) }
b3p S3P VSS v = { 0.9 + 0.9 * tanh(4 * sin(6.283185307 * v(PH) - 1.570796327)) }
b3n S3N VSS v = { 0.9 - 0.9 * tanh(4 * sin(6.283185307 * v(PH) - 1.570796327)) }
b4p S4P VSS v = { 0.9 + 0.9 * tanh(4 * sin(6.283185307 * v(PH) - 2.35619449)) }
b4n S4N VSS v = { 0.9 - 0.9 * tanh(4 * sin(6.283185307 * v(PH) - 2.35619449)) }
.ends vco

* phbuf: comparator with a 30 ps output edge, gated by OE
.subckt phbuf INP INN D0 D1 D2 D3 OE NB_BUF OUT VDD VSS
bout OUTI VSS v = { (v(OE) > 0.9 ? 1 : 0) * 0.9 * (1 + tanh(40 * (v(INP) - v(INN)))) }
rout OUTI OUT 100
cout OUT VSS 50f
.ends phbuf

* div: digital divide by 8 (R6 and R7 are ignored), FB low in reset
.subckt div CK R6 R7 R8 RSTN FB VDD VSS
.model div_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model div_n d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=20p fall_delay=20p)
.model div_and d_and(rise_delay=1p fall_delay=1p)
ack [CK RSTN] [dck drst] div_adc
adiv dck dq div_n
aand [dq drst] dfb div_and
afb [dfb] [FB] div_dac
.ends div
