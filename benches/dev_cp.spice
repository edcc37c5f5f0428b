dev_cp: charge pump (cp) and loop filter network (lfrc) around an ideal op-amp stand-in, tt
* Run from the project root:  ngspice -b benches/dev_cp.spice   (writes nothing but the log)

* models and cells
.include build/dev/tt.spice
.include build/cells/cp.spice
.include build/cells/lfrc.spice
.param irep=14u

* supply, and VCM as the bias cell gives it: a divider line, about 50 kohm and 2.7 pF (estimate)
VDD vdd 0 {vdd}
VCMS vcms 0 0.9
RVCM vcms vcm 50k
CVCM vcm 0 2.7p

* IREP: the vco's replica mirror sinks Icp from the pin (ideal sink here)
IIREP irep 0 {irep}

* UP/DN drive: 50 ohm sources, 50 ps edges, widths 50 % to 50 %.
* single pulses: UP at 0.5/0.7/0.9/1.1/1.3 us, DN at 1.5 ... 2.3 us, widths 100 150 200 500 1000 ps
.param tr=50p
VUPA ua 0 PWL(0 0 500n 0 {500n+tr} {vdd} {500n+100p} {vdd} {500n+100p+tr} 0
+ 700n 0 {700n+tr} {vdd} {700n+150p} {vdd} {700n+150p+tr} 0
+ 900n 0 {900n+tr} {vdd} {900n+200p} {vdd} {900n+200p+tr} 0
+ 1100n 0 {1100n+tr} {vdd} {1100n+500p} {vdd} {1100n+500p+tr} 0
+ 1300n 0 {1300n+tr} {vdd} {1300n+1000p} {vdd} {1300n+1000p+tr} 0)
VDNA da 0 PWL(0 0 1500n 0 {1500n+tr} {vdd} {1500n+100p} {vdd} {1500n+100p+tr} 0
+ 1700n 0 {1700n+tr} {vdd} {1700n+150p} {vdd} {1700n+150p+tr} 0
+ 1900n 0 {1900n+tr} {vdd} {1900n+200p} {vdd} {1900n+200p+tr} 0
+ 2100n 0 {2100n+tr} {vdd} {2100n+500p} {vdd} {2100n+500p+tr} 0
+ 2300n 0 {2300n+tr} {vdd} {2300n+1000p} {vdd} {2300n+1000p+tr} 0)
* alternating full-width UP and DN, 4.5 ns each at 100 MHz, 2.5 to 3.5 us
VUPB ub ua PULSE(0 {vdd} 2500n {tr} {tr} {4.5n-tr} 10n 100)
VDNB db da PULSE(0 {vdd} 2505n {tr} {tr} {4.5n-tr} 10n 100)
* locked-like: UP and DN together, 250 ps at 100 MHz, 3.6 to 4.6 us
VUPC uc ub PULSE(0 {vdd} 3600n {tr} {tr} {250p-tr} 10n 100)
VDNC dc db PULSE(0 {vdd} 3600n {tr} {tr} {250p-tr} 10n 100)
* complements: VDD minus the same waveform (no skew)
BUPB ucb 0 V = {vdd} - v(uc)
BDNB dcb 0 V = {vdd} - v(dc)
RUP uc up 50
RUPB ucb upb 50
RDN dc dn 50
RDNB dcb dnb 50

* LOOPEN: 0 (filter shorted, pump CM loop parked) until 300 ns, then 1
VLE lei 0 PWL(0 0 300n 0 {300n+tr} {vdd})
RLE lei loopen 50

* the pump; 0 V ammeters carry its output current into the virtual grounds
XCP up upb dn dnb inpc innc irep loopen vcm vdd 0 cp
VIP inpc inp 0
VIN innc inn 0

* CM kick: 1.5 uA into both virtual grounds for 90 ns at 2.40 us (+8 mV CM once the R3 drop decays),
* recovered by the pump's CMFB during the bursts that follow
ICKP 0 inp PULSE(0 1.5u 2400n 1n 1n 89n 10u)
ICKN 0 inn PULSE(0 1.5u 2400n 1n 1n 89n 10u)

* the filter network
XLF inp inn outp outn loopen vdd 0 lfrc

* op-amp stand-in: ideal fully differential, gain 1000, output CM at 0.9 V
VCMO vcmo 0 0.9
EOP outp vcmo inp inn 500
EON outn vcmo inn inp 500
* (the real op-amp instead: .include build/cells/opamp.spice, drop the three lines above, and
*  IBOA vdd nboa 10u / XDBOA nboa nboa 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 /
*  XOA inp inn outp outn nboa vcm vdd 0 opamp)
* load: the vco's V2I inputs, 50 fF a side (estimate)
CLP outp 0 50f
CLN outn 0 50f

.option method=trap reltol=1e-4
.tran 10p 4.7u

.control
set num_threads=1
run
let vd = v(outp) - v(outn)
let cm = (v(inp) + v(inn))/2 - v(vcm)
let dmp = v(xcp.dump) - v(vcm)
let ivdd = -i(vdd)
* filter capacitance Ctot = C1 + C2 a side (from the kit formula), output charge Q = Vd step * Ctot / 2
let ctot = 2e-15*(22.92*22.91 + 8*31.43*31.42)
* parked state (LOOPEN = 0)
meas tran vd_park find vd at=290n
meas tran cm_park find cm at=290n
meas tran nref_park find v(xcp.nref) at=290n
meas tran dump_park find dmp at=290n
meas tran ivdd_park avg ivdd from=200n to=290n
meas tran vcm_park find v(vcm) at=290n
* release at LOOPEN rise
meas tran vd_rel find vd at=480n
meas tran cm_rel find cm at=480n
meas tran nref_rel find v(xcp.nref) at=480n
meas tran vd_relmax max vd from=300n to=480n
meas tran vd_relmin min vd from=300n to=480n
let vd_step = 1000*(vd_rel - vd_park)
* UP pulses: Vd before and 190 ns after each
meas tran u1a find vd at=498n
meas tran u1b find vd at=690n
meas tran u2b find vd at=890n
meas tran u3b find vd at=1090n
meas tran u4b find vd at=1290n
meas tran u5b find vd at=1490n
meas tran d1b find vd at=1690n
meas tran d2b find vd at=1890n
meas tran d3b find vd at=2090n
meas tran d4b find vd at=2290n
meas tran d5b find vd at=2490n
* charge into INP per UP pulse (ammeter, 2 ns before to 20 ns after)
meas tran qp1 integ i(vip) from=498n to=520n
meas tran qp2 integ i(vip) from=698n to=720n
meas tran qp3 integ i(vip) from=898n to=920n
meas tran qp4 integ i(vip) from=1098n to=1120n
meas tran qp5 integ i(vip) from=1298n to=1320n
meas tran qn5 integ i(vin) from=1298n to=1320n
meas tran qd5p integ i(vip) from=2298n to=2320n
meas tran qd5n integ i(vin) from=2298n to=2320n
* virtual-ground excursion is zero here (ideal stand-in); dump and CM during pulses
meas tran cm_pulses_max max cm from=480n to=2390n
meas tran cm_pulses_min min cm from=480n to=2390n
meas tran cm_2390 find cm at=2390n
* CM kick and its recovery under the alternating burst
meas tran cm_kick max cm from=2400n to=2500n
meas tran cm_kick_set find cm at=2499n
meas tran t_cm_ok when cm=4.5m fall=1 from=2450n
* alternating full-width burst
meas tran cm_alt_max max cm from=3000n to=3500n
meas tran cm_alt_min min cm from=3000n to=3500n
meas tran cm_alt_end find cm at=3590n
meas tran dmp_alt_max max dmp from=2500n to=3500n
meas tran dmp_alt_min min dmp from=2500n to=3500n
meas tran ivdd_alt avg ivdd from=2500n to=3500n
meas tran vd_alt0 find vd at=2498n
meas tran vd_alt1 find vd at=3590n
* locked-like burst
meas tran vd_lk0 find vd at=3598n
meas tran vd_lk1 find vd at=4690n
meas tran cm_lk_max max cm from=3600n to=4600n
meas tran cm_lk_min min cm from=3600n to=4600n
meas tran cm_lk_end find cm at=4690n
meas tran dmp_lk_max max dmp from=3600n to=4600n
meas tran dmp_lk_min min dmp from=3600n to=4600n
meas tran ivdd_lk avg ivdd from=3600n to=4600n
meas tran nref_end find v(xcp.nref) at=4690n
meas tran vcm_end find v(vcm) at=4690n

let du1 = u1b - u1a
let du2 = u2b - u1b
let du3 = u3b - u2b
let du4 = u4b - u3b
let du5 = u5b - u4b
let dd1 = d1b - u5b
let dd2 = d2b - d1b
let dd3 = d3b - d2b
let dd4 = d4b - d3b
let dd5 = d5b - d4b
* charge from the Vd step, and the pump current seen by the long pulses
let q1 = du1*ctot/2
let q2 = du2*ctot/2
let q3 = du3*ctot/2
let q4 = du4*ctot/2
let q5 = du5*ctot/2
let icp_eff = (q5 - q4)/500p
let ctp = ctot*1e12
echo "ctot_pf = $&ctp"
let icu = icp_eff*1e6
echo "icp_eff_ua = $&icu"
let r1 = q1/(icp_eff*100p)
let r2 = q2/(icp_eff*150p)
let r3 = q3/(icp_eff*200p)
let r4 = q4/(icp_eff*500p)
let r5 = q5/(icp_eff*1000p)
let s1 = 100*(du1 + dd1)/du1
let s2 = 100*(du2 + dd2)/du2
let s3 = 100*(du3 + dd3)/du3
let s4 = 100*(du4 + dd4)/du4
let s5 = 100*(du5 + dd5)/du5
let m1 = 1000*du1
let m2 = 1000*du2
let m3 = 1000*du3
let m4 = 1000*du4
let m5 = 1000*du5
echo "step_up_mv (100 150 200 500 1000 ps) = $&m1 $&m2 $&m3 $&m4 $&m5"
let m1 = 1000*dd1
let m2 = 1000*dd2
let m3 = 1000*dd3
let m4 = 1000*dd4
let m5 = 1000*dd5
echo "step_dn_mv (100 150 200 500 1000 ps) = $&m1 $&m2 $&m3 $&m4 $&m5"
echo "q_over_icp_t (100 150 200 500 1000 ps) = $&r1 $&r2 $&r3 $&r4 $&r5"
let i1 = icp_eff/@iirep[dc]
echo "icp_eff_over_irep = $&i1"
echo "sym_pct (100 150 200 500 1000 ps) = $&s1 $&s2 $&s3 $&s4 $&s5"
let qa5 = 1e6*qp5/1000p
let qb5 = 1e6*-qn5/1000p
let qc5 = 1e6*-qd5p/1000p
let qe5 = 1e6*qd5n/1000p
echo "ammeter_1ns_ua (UP: INP, -INN; DN: -INP, INN) = $&qa5 $&qb5 $&qc5 $&qe5"
let qa1 = 1e6*qp1/100p
let qa2 = 1e6*qp2/150p
let qa3 = 1e6*qp3/200p
let qa4 = 1e6*qp4/500p
echo "ammeter_up_ua (100 150 200 500 ps) = $&qa1 $&qa2 $&qa3 $&qa4"
echo "vd_step_release_mv = $&vd_step"
let dlk = 1000*(vd_lk1 - vd_lk0)
let dalt = 1000*(vd_alt1 - vd_alt0)
echo "vd_drift_alt_mv = $&dalt"
echo "vd_drift_locked_mv = $&dlk"
.endc
.end
