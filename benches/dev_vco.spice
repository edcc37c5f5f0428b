dev_vco: operating point, control path, swing, start-up and supply current of the vco at tt
* Run from the project root: ngspice -b benches/dev_vco.spice
* (needs build/dev/tt.spice and build/cells/bias.spice, vco.spice, phbuf.spice)
.include build/dev/tt.spice
.include build/cells/bias.spice
.include build/cells/vco.spice
.include build/cells/phbuf.spice

* supplies: VDDV feeds the vco alone (its current is the figure), VDD the bias and the buffers
vddv vddv 0 {vdd}
vdd vdd 0 {vdd}

* EN and FAST through 50 ohm: EN rises at 5 ns, FAST falls 32 REF cycles later
ven ens 0 pwl(0 0 5n 0 5.1n {vdd})
ren ens en 50
vfast fss 0 pwl(0 0 5n 0 5.1n {vdd} 325n {vdd} 325.1n 0)
rfast fss fast 50

* band 2 (B1) through 50 ohm
vb0 b0s 0 0
vb1 b1s 0 {vdd}
vb2 b2s 0 0
rb0 b0s b0 50
rb1 b1s b1 50
rb2 b2s b2 50

* Vd around the bias cell's VCM through 1 kohm a side (the op-amp's output), AC differential;
* a +50 mV step of Vd at 400 ns for the control path's time response
vvdp vcps vcm dc 0 ac 0.5 pwl(0 0 400n 0 400.2n 0.025)
vvdn vcm vcns dc 0 ac 0.5 pwl(0 0 400n 0 400.2n 0.025)
rcp vcps vcp 1k
rcn vcns vcn 1k

* IREP into the pump's input diode (a W=4 L=1 PMOS standing in), through an ammeter
xpd irepd irepd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
virep irepd irep 0

* the cells: bias, vco, and two phase buffers a stage as in pll_analog (no trim, enabled)
xbias en fast nboa nbvi nbbuf vcm vdd 0 bias
xvco vcp vcn b0 b1 b2 en fast nbvi irep s1p s1n s2p s2n s3p s3n s4p s4n vddv 0 vco
xb1p s1p s1n 0 0 0 0 vdd nbbuf o1p vdd 0 phbuf
xb1n s1n s1p 0 0 0 0 vdd nbbuf o1n vdd 0 phbuf
xb2p s2p s2n 0 0 0 0 vdd nbbuf o2p vdd 0 phbuf
xb2n s2n s2p 0 0 0 0 0 nbbuf o2n vdd 0 phbuf
xb3p s3p s3n 0 0 0 0 vdd nbbuf o3p vdd 0 phbuf
xb3n s3n s3p 0 0 0 0 vdd nbbuf o3n vdd 0 phbuf
xb4p s4p s4n 0 0 0 0 0 nbbuf o4p vdd 0 phbuf
xb4n s4n s4p 0 0 0 0 0 nbbuf o4n vdd 0 phbuf
co1p o1p 0 50f
co1n o1n 0 50f
co3p o3p 0 50f
co3n o3n 0 50f
co2p o2p 0 20f

.options method=trap wnflag=1
.control
set num_threads=1

* step 1: EN = 0: the vco draws nothing
alter @ven[pwl] = [ 0 0 1 0 ]
op
let idd_off_ua = -i(vddv) * 1e6
let irep_off_ua = i(virep) * 1e6
echo idd_off_ua = $&idd_off_ua irep_off_ua = $&irep_off_ua
alter @ven[pwl] = [ 0 1.8 1 1.8 ]
alter @vfast[pwl] = [ 0 0 1 0 ]

* step 2: operating point with EN = 1 and FAST = 0 (the ring held at its balanced point)
op
let idd_ma = -i(vddv) * 1e3
let irep_ua = i(virep) * 1e6
print v(nbvi) v(xvco.vbv) v(xvco.vcg) v(xvco.vpl) v(xvco.vref) v(xvco.vrep) v(xvco.tl1) v(xvco.u10) v(xvco.k13) v(irep)
echo op_idd_ma = $&idd_ma irep_ua = $&irep_ua

* step 3: the control path: Vd (differential at VCP/VCN) to the Vd line VBV and to the load
* line VPL; their -3 dB frequencies are the path's poles. VCP's capacitance at 100 MHz.
ac dec 20 1e5 5e9
let hv = mag(v(xvco.vbv))
let hp = mag(v(xvco.vpl))
let hv0 = hv[0]
let hp0 = hp[0]
let thv = 0.7071 * hv0
let thp = 0.7071 * hp0
meas ac fvbv when hv = thv fall=1
meas ac fvpl when hp = thp fall=last
let peak_vpl = vecmax(hp) / hp0
let fvbv_mhz = fvbv / 1e6
let fvpl_mhz = fvpl / 1e6
echo vbv_pole_mhz = $&fvbv_mhz vpl_pole_mhz = $&fvpl_mhz vpl_peaking = $&peak_vpl
let yin = -i(vvdp) / v(vcp)
let cin_ff = imag(yin[60]) / (2 * pi * frequency[60]) * 1e15
echo vcp_cin_ff = $&cin_ff

* step 4: EN rising at 5 ns, FAST falling at 325 ns, then a +50 mV Vd step at 400 ns; 10 ps steps
alter @ven[pwl] = [ 0 0 5e-9 0 5.1e-9 1.8 ]
alter @vfast[pwl] = [ 0 0 5e-9 0 5.1e-9 1.8 325e-9 1.8 325.1e-9 0 ]
tran 10p 440n 0 10p
let d1 = v(s1p) - v(s1n)
meas tran tfirst when d1 = 0.1 rise=1
meas tran tpa trig d1 val=0 rise=1 td=370n targ d1 val=0 rise=21 td=370n
meas tran tpb trig d1 val=0 rise=1 td=415n targ d1 val=0 rise=21 td=415n
meas tran tpc trig d1 val=0 rise=1 td=402n targ d1 val=0 rise=3 td=402n
meas tran smax max v(s1p) from=370n to=395n
meas tran smin min v(s1p) from=370n to=395n
meas tran savg avg v(s1p) from=370n to=395n
meas tran idd avg i(vddv) from=370n to=395n
meas tran irep avg i(virep) from=370n to=395n
let f0 = 20 / tpa / 1e6
let f1 = 20 / tpb / 1e6
let fstep = 2 / tpc / 1e6
let kvco_f = (f1 - f0) / f0 / 0.05
let p_mw = -idd * 1.8e3
let irep_ua = irep * 1e6
let start_ns = (tfirst - 5e-9) * 1e9
echo f_band2_mhz = $&f0 f_after_step_mhz = $&f1 f_2ns_after_step_mhz = $&fstep kvco_f_per_v = $&kvco_f
echo s1p_max_v = $&smax s1p_min_v = $&smin s1p_avg_v = $&savg
echo vco_power_mw = $&p_mw irep_ua = $&irep_ua start_after_en_ns = $&start_ns
.endc
.end
