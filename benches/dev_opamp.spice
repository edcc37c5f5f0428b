* dev_opamp: op-amp in its filter loop, tt: CM offset, open-loop gain, loop gain and phase margin
* Run from the project root after make and make dev-header:  ngspice -b benches/dev_opamp.spice
* Two copies of pump, op-amp and filter on the real bias cell, for Tian's loop-gain method
* (a voltage and a current injection at the op-amp inputs). The 1 Gohm resistors give the
* integrator a DC point for the AC analysis and are not part of the IP. Load per output: the vco's
* V-to-I inputs, 200 fF (estimate).

.include build/dev/tt.spice
.include build/cells/bias.spice
.include build/cells/cp.spice
.include build/cells/opamp.spice
.include build/cells/lfrc.spice
.param cvco=200f

* supply and bias cell
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nb_oa nb_vi nb_buf vcm vdd 0 bias
vloopen loopen 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* voltage-injection copy
xirepa irepa nb_vi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=10 m=10
xcpa up upb dn dnb ap an irepa loopen vcm vdd 0 cp
xrca ap an aop aon loopen vdd 0 lfrc
rdca1 aon ap 1G
rdca2 aop an 1G
xoaa aip ain aop aon nb_oa vcm vdd 0 opamp
cva1 aop 0 {cvco}
cva2 aon 0 {cvco}
vtp aip ap dc 0 ac 0.5
vtn ain an dc 0 ac 0.5 180

* current-injection copy
xirepb irepb nb_vi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=10 m=10
xcpb up upb dn dnb bp bn irepb loopen vcm vdd 0 cp
xrcb bp bn bop bon loopen vdd 0 lfrc
rdcb1 bon bp 1G
rdcb2 bop bn 1G
xoab bip bin bop bon nb_oa vcm vdd 0 opamp
cvb1 bop 0 {cvco}
cvb2 bon 0 {cvco}
vbp1 bxp bip 0
vbn1 bxn bin 0
vbp2 bxp bp 0
vbn2 bxn bn 0
itp 0 bxp dc 0 ac 0.5
itn 0 bxn dc 0 ac 0.5 180

.options wnflag=1
.control
set num_threads=1

* operating point: output CM against VCM, supply current of one op-amp's NB_OA units
op
let ocm_mv = 1000*((v(aop)+v(aon))/2 - v(vcm))
let tail_ua = 1e6*@m.xoaa.xm5.msky130_fd_pr__nfet_01v8[id]
let stage2_ua = 1e6*@m.xoaa.xm8.msky130_fd_pr__nfet_01v8[id]
print ocm_mv tail_ua stage2_ua v(xoaa.ap) v(xoaa.cmc) v(xoaa.tail) v(xoaa.tcm)

* open-loop gain with the network as load, and the loop gain (Tian)
ac dec 40 1e3 10e9
let aol = (v(aop)-v(aon))/(v(aip)-v(ain))
let aol_db = db(aol)
meas ac a0_db find aol_db at=1e3
meas ac ugf_hz when aol_db=0
let tv = -(v(ap)-v(an))/(v(aip)-v(ain))
let ti = (i(vbp2)-i(vbn2))/(i(vbp1)-i(vbn1))
let tl = (tv*ti-1)/(tv+ti+2)
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
meas ac loop_fc_hz when tl_db=0
meas ac loop_ph find tl_ph at=loop_fc_hz
let loop_pm_deg = 180 + loop_ph
print loop_pm_deg
.endc
.end
