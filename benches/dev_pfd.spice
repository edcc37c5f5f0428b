* dev_pfd: tri-state PFD (cells/pfd.sch) at tt, run from the project root
.include build/dev/tt.spice
.include build/cells/pfd.spice

* REF edge k at 5 ns + k*10 ns; FB source edge at tfb + k*pfb (pfb < 10 ns sweeps the offset)
.param tfb=6n pfb=9.9n
.param ten1=3n ten2=1u ten3=1u ten4=1u

* PFD supply alone, so that I(VDD) is the PFD's own current
VDD vdd 0 {vdd}
VSS vss 0 0
VDRV vdrv 0 {vdd}

* REF: 50 ohm source, 100 ps edges, 100 MHz
VREF refs 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
RREF refs ref 50

* FB: through the divider's output stage (inverter nfet W=1 / pfet W=2, L=0.15), source inverted
VFBS fbs 0 PULSE({vdd} 0 {tfb} 100p 100p {pfb/2-100p} {pfb})
XFN fb fbs vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
XFP fb fbs vdrv vdrv sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* EN: CMOS level from the logic, 100 ps edges; low until ten1, low again from ten2 to ten3
VEN en 0 PWL(0 0 {ten1} 0 {ten1+100p} {vdd} {ten2} {vdd} {ten2+100p} 0 {ten3} 0 {ten3+100p} {vdd} {ten4} {vdd})

XPFD ref fb en up upb dn dnb perr vdd vss pfd

* loads: charge-pump switch gates 10 fF each; PERR to one logic gate and its wire, 5 fF
CUP up 0 10f
CUPB upb 0 10f
CDN dn 0 10f
CDNB dnb 0 10f
CPERR perr 0 5f

.option method=trap
.control
set num_threads=1
set noaskquit

* ---- step 1: FB period 9.9 ns, so that the offset (REF lead) runs +1.0 ns to -1.0 ns in 0.1 ns
*      steps; per cycle: offset at the pins, UP and DN widths, PERR after that cycle's sample
tran 5p 218n
echo "sweep: cycle  offset_ps(REF lead)  up_ps  dn_ps  up-dn_ps  perr"
let k = 1
while k < 21
  let t0 = 3.5e-9 + 10e-9*k
  let tp = t0 + 8e-9
  meas tran tr when v(ref)=0.9 rise=1 td=$&t0
  meas tran tf when v(fb)=0.9 rise=1 td=$&t0
  meas tran ur when v(up)=0.9 rise=1 td=$&t0
  meas tran uf when v(up)=0.9 fall=1 td=$&t0
  meas tran dr when v(dn)=0.9 rise=1 td=$&t0
  meas tran df when v(dn)=0.9 fall=1 td=$&t0
  meas tran pe find v(perr) at=$&tp
  let off = (tf - tr)*1e12
  let wu = (uf - ur)*1e12
  let wd = (df - dr)*1e12
  let dud = wu - wd
  let pb = pe/v(vdd)[0]
  echo "sweep: $&k $&off $&wu $&wd $&dud $&pb"
  let k = k + 1
end

* ---- step 2: REF and FB aligned at the pins (FB driver delay taken out), 100 MHz: minimum
*      pulses, receiver delays, UP/UPB and DN/DNB skew, PERR, supply current
meas tran tdrv when v(fb)=0.9 rise=2
meas tran tsrc when v(fbs)=0.9 fall=2
meas tran tref2 when v(ref)=0.9 rise=2
let tfb1 = tref2 - 10e-9 - 50e-12 - (tdrv - tsrc)
let tfb2 = tfb1 + 0.2e-9
let tfb3 = tfb1 + 1e-9
set tfb1 = "$&tfb1"
set tfb2 = "$&tfb2"
set tfb3 = "$&tfb3"
alterparam pfb=10n
alterparam tfb=$tfb1
reset
tran 5p 100n
meas tran tr when v(ref)=0.9 rise=5
meas tran tf when v(fb)=0.9 rise=5
let aligned_ps = (tf - tr)*1e12
print aligned_ps
meas tran up_min_w trig v(up) val=0.9 rise=5 targ v(up) val=0.9 fall=5
meas tran dn_min_w trig v(dn) val=0.9 rise=5 targ v(dn) val=0.9 fall=5
meas tran rx_ref_rise trig v(ref) val=0.9 rise=5 targ v(xpfd.refc) val=0.9 rise=5
meas tran rx_fb_rise trig v(fb) val=0.9 rise=5 targ v(xpfd.fbc) val=0.9 rise=5
meas tran rx_ref_fall trig v(ref) val=0.9 fall=5 targ v(xpfd.refc) val=0.9 fall=5
meas tran rx_fb_fall trig v(fb) val=0.9 fall=5 targ v(xpfd.fbc) val=0.9 fall=5
meas tran ref_to_up trig v(ref) val=0.9 rise=5 targ v(up) val=0.9 rise=5
meas tran fb_to_dn trig v(fb) val=0.9 rise=5 targ v(dn) val=0.9 rise=5
meas tran skew_up_rise trig v(up) val=0.9 rise=5 targ v(upb) val=0.9 fall=5
meas tran skew_up_fall trig v(up) val=0.9 fall=5 targ v(upb) val=0.9 rise=5
meas tran skew_dn_rise trig v(dn) val=0.9 rise=5 targ v(dnb) val=0.9 fall=5
meas tran skew_dn_fall trig v(dn) val=0.9 fall=5 targ v(dnb) val=0.9 rise=5
meas tran perr_aligned max v(perr) from=20n to=100n
let updn_aligned_ps = (up_min_w - dn_min_w)*1e12
print updn_aligned_ps
meas tran ivdd avg i(VDD) from=30n to=100n
let pwr_uw = -ivdd*v(vdd)[0]*1e6
print pwr_uw

* ---- step 3: 200 ps REF lead (PERR must stay 0) and 1 ns REF lead (PERR = 1), and the window
alterparam tfb=$tfb2
reset
tran 5p 60n
meas tran up_w_200 trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
meas tran perr_200 max v(perr) from=20n to=60n
alterparam tfb=$tfb3
reset
tran 5p 60n
meas tran up_w_1000 trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
meas tran perr_window trig v(up) val=0.9 rise=3 targ v(xpfd.ck) val=0.9 rise=3
meas tran perr_1000 min v(perr) from=30n to=60n

* ---- step 4: EN, with REF leading 1 ns: low to 27 ns (rises while REF and FB are high),
*      falls at 55.5 ns inside an UP pulse, rises again at 62 ns with both inputs low
alterparam ten1=27n
alterparam ten2=55.5n
alterparam ten3=62n
alterparam ten4=100n
reset
tran 5p 90n
meas tran up_max_en0 max v(up) from=0 to=27n
meas tran dn_max_en0 max v(dn) from=0 to=27n
meas tran up_max_at_en max v(up) from=27n to=34n
meas tran t_first_up when v(up)=0.9 rise=1 td=27n
meas tran perr_before_off find v(perr) at=55n
meas tran en_off_to_up_low trig v(en) val=0.9 fall=1 targ v(up) val=0.9 fall=1 td=55n
meas tran perr_en0 find v(perr) at=60n
meas tran t_up_after_reen when v(up)=0.9 rise=1 td=62n
meas tran ivdd_en0 avg i(VDD) from=5n to=25n
let p_en0_uw = -ivdd_en0*v(vdd)[0]*1e6
print p_en0_uw
.endc
.end
