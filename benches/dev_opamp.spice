* dev_opamp: opamp (fully differential two-stage Miller, CMFB) in its loop-filter loop, tt
* Run from the project root: ngspice -b benches/dev_opamp.spice
* Every copy of the op-amp has its own supply source so that currents read apart.
* Load per output: vco V-to-I gates 50 fF (cell adds its own 30 fF wire).
* Pump estimate per input: 40 fF (pump drains + wire), ideal current pulses with 50 ps edges,
* and the pump's own CM loop as an ideal 10 uS pull of the input CM to VCM (C1, C2 block DC).

.include build/dev/tt.spice
.include build/cells/opamp.spice

.param vdd_lo=1.71 gcm=10u cvco=50f cpump=40f

* supplies, bias line (10 uA into the reference diode W=2 L=1), VCM from an ideal source
vref vcm 0 0.9
iref vdd_b nb_oa 10u
vdd_b vdd_b 0 {vdd}
xmref nb_oa nb_oa 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* loop-filter network, one side: R3 + C2 in series, C1 across; 1 Gohm closes DC only
.subckt netw out in
r3 out mid 12.6k
c2 mid in 15.8p
c1 out in 1.05p
rdc out in 1G
.ends
* shorted filter (LOOPEN = 0): transmission gate about 1 kohm, 20 fF each end
.subckt tgshort out in
rtg out in 1k
ca out 0 20f
cb in 0 20f
.ends
* the pump's output capacitance alone (its CM loop parked, LOOPEN = 0)
.subckt pumpcap p n
cp p 0 {cpump}
cn n 0 {cpump}
.ends
* the pump's CM loop: pulls the input CM to VCM, leaves the difference alone
.subckt cmhold p n vcm
bp 0 p i = {gcm}*(v(vcm) - (v(p)+v(n))/2)
bn 0 n i = {gcm}*(v(vcm) - (v(p)+v(n))/2)
cp p 0 {cpump}
cn n 0 {cpump}
.ends

* ---- 1. loop gain with the network (Tian): break at the op-amp inputs, T = voltage copy + current copy;
*      the voltage copy also gives the open-loop gain A = Vout/Vin with the network as load
vddtv vddtv 0 {vdd}
xtv tv_fp tv_fn tv_op tv_on nb_oa vcm vddtv 0 opamp
ctv1 tv_op 0 {cvco}
ctv2 tv_on 0 {cvco}
xntv1 tv_on tv_rp netw
xntv2 tv_op tv_rn netw
xhtv tv_rp tv_rn vcm cmhold
vtvrp tv_rp tv_xp 0
vtvrn tv_rn tv_xn 0
vtvip tv_fp tv_xp dc 0 ac 0.5
vtvin tv_fn tv_xn dc 0 ac 0.5 180

vddti vddti 0 {vdd}
xti ti_fp ti_fn ti_op ti_on nb_oa vcm vddti 0 opamp
cti1 ti_op 0 {cvco}
cti2 ti_on 0 {cvco}
xnti1 ti_on ti_rp netw
xnti2 ti_op ti_rn netw
xhti ti_rp ti_rn vcm cmhold
vtirp ti_rp ti_xp 0
vtirn ti_rn ti_xn 0
vtiip ti_fp ti_xp 0
vtiin ti_fn ti_xn 0
itip 0 ti_xp dc 0 ac 0.5
itin 0 ti_xn dc 0 ac 0.5 180

* ---- 2. loop gain as a follower (LOOPEN = 0, filter shorted by 1 kohm gates), Tian again
vddfv vddfv 0 {vdd}
xfv fv_fp fv_fn fv_op fv_on nb_oa vcm vddfv 0 opamp
cfv1 fv_op 0 {cvco}
cfv2 fv_on 0 {cvco}
xsfv1 fv_on fv_rp tgshort
xsfv2 fv_op fv_rn tgshort
xhfv fv_rp fv_rn pumpcap
vfvrp fv_rp fv_xp 0
vfvrn fv_rn fv_xn 0
vfvip fv_fp fv_xp dc 0 ac 0.5
vfvin fv_fn fv_xn dc 0 ac 0.5 180

vddfi vddfi 0 {vdd}
xfi fi_fp fi_fn fi_op fi_on nb_oa vcm vddfi 0 opamp
cfi1 fi_op 0 {cvco}
cfi2 fi_on 0 {cvco}
xsfi1 fi_on fi_rp tgshort
xsfi2 fi_op fi_rn tgshort
xhfi fi_rp fi_rn pumpcap
vfirp fi_rp fi_xp 0
vfirn fi_rn fi_xn 0
vfiip fi_fp fi_xp 0
vfiin fi_fn fi_xn 0
ifip 0 fi_xp dc 0 ac 0.5
ifin 0 fi_xn dc 0 ac 0.5 180

* ---- 3. pump pulses through the network: 14 uA into INP and out of INN, 1 ns and 0.5 ns
vddp1 vddp1 0 {vdd}
xp1 p1_p p1_n p1_op p1_on nb_oa vcm vddp1 0 opamp
cp1a p1_op 0 {cvco}
cp1b p1_on 0 {cvco}
xnp1a p1_on p1_p netw
xnp1b p1_op p1_n netw
xhp1 p1_p p1_n vcm cmhold
ip1p 0 p1_p pulse(0 14u 5n 50p 50p 0.95n 1)
ip1n p1_n 0 pulse(0 14u 5n 50p 50p 0.95n 1)

vddp5 vddp5 0 {vdd}
xp5 p5_p p5_n p5_op p5_on nb_oa vcm vddp5 0 opamp
cp5a p5_op 0 {cvco}
cp5b p5_on 0 {cvco}
xnp5a p5_on p5_p netw
xnp5b p5_op p5_n netw
xhp5 p5_p p5_n vcm cmhold
ip5p 0 p5_p pulse(0 14u 5n 50p 50p 0.45n 1)
ip5n p5_n 0 pulse(0 14u 5n 50p 50p 0.45n 1)

* ---- 4. CMFB: VCM steps 0.9 -> 0.95 V (100 ps edge) on a copy in its loop; AC: VCM to output CM
vddcm vddcm 0 {vdd}
vcmstep cm_vcm 0 pwl(0 0.9 5n 0.9 5.1n 0.95) ac 1
xcm cm_p cm_n cm_op cm_on nb_oa cm_vcm vddcm 0 opamp
ccma cm_op 0 {cvco}
ccmb cm_on 0 {cvco}
xncma cm_on cm_p netw
xncmb cm_op cm_n netw
xhcm cm_p cm_n vcm cmhold

* ---- 5. follower (LOOPEN = 0): the same 14 uA, 1 ns pulses
vddfo vddfo 0 {vdd}
xfo fo_p fo_n fo_op fo_on nb_oa vcm vddfo 0 opamp
cfoa fo_op 0 {cvco}
cfob fo_on 0 {cvco}
xsfoa fo_on fo_p tgshort
xsfob fo_op fo_n tgshort
xhfo fo_p fo_n pumpcap
ifop 0 fo_p pulse(0 14u 5n 50p 50p 0.95n 1)
ifon fo_n 0 pulse(0 14u 5n 50p 50p 0.95n 1)

* ---- 6. start-up as a follower (LOOPEN = 0, nothing holds the CM): VDD ramps 0 -> 1.8 V in 10 ns
vddsu vddsu 0 pwl(0 0 2n 0 12n {vdd})
xsu su_p su_n su_op su_on nb_oa vcm vddsu 0 opamp
csua su_op 0 {cvco}
csub su_on 0 {cvco}
xssua su_on su_p tgshort
xssub su_op su_n tgshort
xhsu su_p su_n pumpcap

* ---- 7. output swing: R3 alone as DC feedback (C2 shorted), pump DC current swept +-40 uA
*      (Vd = 2 I R3: +-0.5 V at +-20 uA), at 1.8 V and at 1.71 V
vsw sw 0 0
vddl8 vddl8 0 {vdd}
xl8 l8_p l8_n l8_op l8_on nb_oa vcm vddl8 0 opamp
cl8a l8_op 0 {cvco}
cl8b l8_on 0 {cvco}
rl8a l8_on l8_p 12.6k
rl8b l8_op l8_n 12.6k
xhl8 l8_p l8_n vcm cmhold
gl8p 0 l8_p sw 0 1u
gl8n l8_n 0 sw 0 1u
vddl7 vddl7 0 {vdd_lo}
xl7 l7_p l7_n l7_op l7_on nb_oa vcm vddl7 0 opamp
cl7a l7_op 0 {cvco}
cl7b l7_on 0 {cvco}
rl7a l7_on l7_p 12.6k
rl7b l7_op l7_n 12.6k
xhl7 l7_p l7_n vcm cmhold
gl7p 0 l7_p sw 0 1u
gl7n l7_n 0 sw 0 1u

.option method=trap
.control
set num_threads=1
set wr_singlescale
op
echo "--- operating point (tt, in its loop)"
let idd = -i(vddtv)
let pwr_mw = 1e3*idd*v(vddtv)
print idd pwr_mw
let vos_sys_uv = 1e6*(v(tv_op) - v(tv_on))
let ocm_err_mv = 1e3*((v(tv_op)+v(tv_on))/2 - v(vcm))
let icm = (v(tv_fp)+v(tv_fn))/2
print vos_sys_uv ocm_err_mv icm
let idd_171 = -i(vddl7)
let ocm_err_171_mv = 1e3*((v(l7_op)+v(l7_on))/2 - v(vcm))
print idd_171 ocm_err_171_mv
print v(xtv.ap) v(xtv.cmc) v(xtv.tail) v(xtv.tcm) v(xtv.cms) v(nb_oa)
print @m.xtv.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xtv.xm3a.msky130_fd_pr__pfet_01v8[gm] @m.xtv.xm6.msky130_fd_pr__pfet_01v8[gm] @m.xtv.xm1.msky130_fd_pr__nfet_01v8[cgg]
print @m.xtv.xm1.msky130_fd_pr__nfet_01v8[id] @m.xtv.xm6.msky130_fd_pr__pfet_01v8[id] @m.xtv.xm10.msky130_fd_pr__nfet_01v8[id] @m.xtv.xm11.msky130_fd_pr__nfet_01v8[id]

ac dec 40 10 10G
echo "--- open loop (network attached as load)"
let aol = (v(tv_op)-v(tv_on))/(v(tv_fp)-v(tv_fn))
let aol_db = db(aol)
let aol_ph = 180/pi*cph(aol)
meas ac a0_db find aol_db at=10
meas ac gbw_hz when aol_db=0
meas ac f3db_hz when aol_db=(a0_db-3)
let cin_ff = 1e15*mag(i(vtvip))/(2*pi*frequency*mag(v(tv_fp)-v(tv_fn))/2)
meas ac cin_ff_10m find cin_ff at=10e6
echo "--- loop gain with the network (Tian)"
let tv = -(v(tv_xp)-v(tv_xn))/(v(tv_fp)-v(tv_fn))
let ti = -(i(vtirp)-i(vtirn))/(-(i(vtiip)-i(vtiin)))
let tl = (tv*ti-1)/(tv+ti+2)
let tl_db = db(tl)
let tl_ph = 180/pi*cph(tl)
meas ac loop_fc_hz when tl_db=0
meas ac loop_ph find tl_ph at=loop_fc_hz
let loop_pm_deg = 180 + loop_ph
print loop_pm_deg
echo "--- loop gain as follower (filter shorted)"
let fv = -(v(fv_xp)-v(fv_xn))/(v(fv_fp)-v(fv_fn))
let fi = -(i(vfirp)-i(vfirn))/(-(i(vfiip)-i(vfiin)))
let tf = (fv*fi-1)/(fv+fi+2)
let tf_db = db(tf)
let tf_ph = 180/pi*cph(tf)
meas ac fol_fc_hz when tf_db=0
meas ac fol_ph find tf_ph at=fol_fc_hz
let fol_pm_deg = 180 + fol_ph
print fol_pm_deg
echo "--- CMFB: VCM to output CM, closed loop"
let cmg = db(((v(cm_op)+v(cm_on))/2))
meas ac cm_peak_db max cmg
meas ac cm_bw_hz when cmg=-3

dc vsw -40 40 0.5
echo "--- output swing with R3 feedback, Vd = +-0.5 V (and +-1 V at +-40 uA)"
let vd8 = v(l8_op)-v(l8_on)
let vi8 = 1e3*(v(l8_p)-v(l8_n))
let vd7 = v(l7_op)-v(l7_on)
let vi7 = 1e3*(v(l7_p)-v(l7_n))
let g8 = 1e3*deriv(vd8)/deriv(vi8)
let g7 = 1e3*deriv(vd7)/deriv(vi7)
meas dc vd8_max find vd8 at=20
meas dc vd8_min find vd8 at=-20
meas dc vin8_max_mv find vi8 at=20
meas dc vd7_max find vd7 at=20
meas dc vd7_min find vd7 at=-20
meas dc vin7_max_mv find vi7 at=20
meas dc vin7_min_mv find vi7 at=-20
meas dc a8_mid find g8 at=0
meas dc a8_end find g8 at=19.5
meas dc a7_mid find g7 at=0
meas dc a7_endp find g7 at=19.5
meas dc a7_endn find g7 at=-19.5
let ocm7 = (v(l7_op)+v(l7_on))/2
meas dc ocm7_end find ocm7 at=20
meas dc vd7_at40u find vd7 at=40
meas dc a7_at40u find g7 at=39.5
meas dc a7_atm40u find g7 at=-39.5

tran 2p 60n
echo "--- 14 uA pump pulses through the network"
let ex1 = 1e3*(v(p1_p)-v(p1_n))
let ex5 = 1e3*(v(p5_p)-v(p5_n))
let exp1 = 1e3*(v(p1_p)-v(vcm))
let exp5 = 1e3*(v(p5_p)-v(vcm))
let vo1 = 1e3*(v(p1_op)-v(p1_on))
meas tran exc1ns_mv max exp1 from=4n to=30n
meas tran exc05ns_mv max exp5 from=4n to=30n
meas tran exd1ns_mv max ex1 from=4n to=30n
meas tran exd05ns_mv max ex5 from=4n to=30n
meas tran vd1ns_pk_mv max vo1 from=4n to=30n
meas tran vd1ns_kick_mv min vo1 from=4n to=30n
meas tran vd1ns_end_mv find vo1 at=59n
echo "--- CMFB: VCM step 0.9 -> 0.95 V"
let ocm = (v(cm_op)+v(cm_on))/2
meas tran ocm_pk max ocm from=5n to=30n
meas tran ocm_end find ocm at=30n
meas tran ocm_t90 when ocm=0.945 rise=1
echo "--- follower: 14 uA, 1 ns pulses"
let vof = 1e3*(v(fo_op)-v(fo_on))
meas tran fol_pk_mv max vof from=4n to=30n
meas tran fol_kick_mv min vof from=4n to=30n
meas tran fol_t_settle when vof=0.5 cross=last
echo "--- start-up as follower, VDD ramp"
let sucm = (v(su_op)+v(su_on))/2
let sud = v(su_op)-v(su_on)
meas tran su_cm_end find sucm at=59n
meas tran su_vd_end find sud at=59n
meas tran su_t_settle when sucm=0.89 cross=last
.endc
.end
