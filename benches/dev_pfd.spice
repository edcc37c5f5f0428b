* dev_pfd: PFD on the pump's switch gates, tt: reset pulse, skews, EN, PERR
* Run from the project root after make and make dev-header:  ngspice -b benches/dev_pfd.spice
* REF and FB from 50 ohm sources with 100 ps edges, FB lagging REF by lag; EN rises at 25 ns, so
* the first two REF cycles check that EN low holds UP = DN = 0.

.include build/dev/tt.spice
.include build/cells/bias.spice
.include build/cells/pfd.spice
.include build/cells/cp.spice
.include build/cells/opamp.spice
.include build/cells/lfrc.spice
.include spice/cpfilter.spice
.param lag=0

* supply, bias cell and the pump, op-amp and filter as the PFD's load
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nb_oa nb_vi nb_buf vcm vdd 0 bias
xirep irep nb_vi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=10 m=10
vloopen loopen 0 {vdd}
xcpf up upb dn dnb irep loopen vcm nb_oa vcp vcn vdd 0 cpfilter
cvcp vcp 0 200f
cvcn vcn 0 200f

* REF and FB at 100 MHz, PFD EN from the logic
vref refs 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref refs ref 50
vfb fbs 0 pulse(0 {vdd} {5n+lag} 100p 100p 4.9n 10n)
rfb fbs fb 50
vpfden pfdens 0 pwl(0 0 25n 0 25.1n {vdd})
rpfden pfdens pfden 50
xpfd ref fb pfden up upb dn dnb perr vdd 0 pfd
cperr perr 0 5f

.options method=trap wnflag=1
.control
set num_threads=1
let half = 0

* aligned: reset pulse (UP and DN width at VDD/2), skews, delay, PERR, EN low before 25 ns
tran 2p 60n
let half = v(vdd)[0]/2
meas tran up_en0 max v(up) from=1n to=24n
meas tran dn_en0 max v(dn) from=1n to=24n
meas tran up_w trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
meas tran dn_w trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran t_ref when v(ref)=$&half rise=4
meas tran t_up when v(up)=$&half rise=2
meas tran t_upb when v(upb)=$&half fall=2
meas tran t_upf when v(up)=$&half fall=2
meas tran t_upbr when v(upb)=$&half rise=2
meas tran perr_aligned max v(perr) from=30n to=60n
let reset_ps = up_w*1e12
let updn_ps = (up_w - dn_w)*1e12
let ref_to_up_ps = (t_up - t_ref)*1e12
let skew_rise_ps = (t_up - t_upb)*1e12
let skew_fall_ps = (t_upf - t_upbr)*1e12
print up_en0 dn_en0 reset_ps updn_ps ref_to_up_ps skew_rise_ps skew_fall_ps perr_aligned

* REF 40 ps ahead: DN is the later pulse; with one flop already set the reset comes sooner
alterparam lag=40p
reset
tran 2p 60n
meas tran dn_w40 trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2
meas tran up_w40 trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2
let later40_ps = dn_w40*1e12
print later40_ps

* REF 200 ps ahead: PERR stays low; 1 ns ahead: PERR high
alterparam lag=200p
reset
tran 2p 60n
meas tran perr_200ps max v(perr) from=30n to=60n
alterparam lag=1n
reset
tran 2p 60n
meas tran perr_1ns min v(perr) from=40n to=60n
.endc
.end
