* dev_div: div (TSPC divide by 6, 7, 8) at tt: ratios, reset, top frequency, supply current, CK input capacitance
* run from the project root: ngspice -b benches/dev_div.spice (needs build/cells/div.spice, build/dev/tt.spice)
.include build/dev/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cells/div.spice

* supplies: VDD feeds the divider alone (its current is the figure), VDDL the kit cells around it
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0

* clock: ideal 100 ps edges into a kit clkbuf_4 standing in for the phase buffer's output stage,
* then a 0 V sense source to read the charge CK takes (frequency set per step)
VCK cks 0 PULSE(0 {vdd} 0 100p 100p 525p 1.25n)
Xdrv cks VSS VSS VDDL VDDL ckd sky130_fd_sc_hd__clkbuf_4
VSENSE ckd CK 0

* ratio select (one-hot) and reset (set per step)
VR6 R6 0 0
VR7 R7 0 0
VR8 R8 0 {vdd}
VRST RSTN 0 {vdd}

* device under test
X1 CK R6 R7 R8 RSTN FB VDD VSS div

* load: the PFD's FB receiver (kit inv_2, about 5 fF) and 10 fF wire
Cw FB 0 10f
Xrx FB VSS VSS VDDL VDDL fbrx sky130_fd_sc_hd__inv_2

.option method=trap
.control
set num_threads=1

* step 1: 800 MHz, each ratio: FB period over 4 FB cycles after 30 ns, FB high time, supply power
alter @VCK[pulse] = [ 0 1.8 0 1e-10 1e-10 5.25e-10 1.25e-09 ]
alter @VRST[pwl] = [ 0 0 2n 0 2.1n 1.8 ]
alter @VR6[dc] = 1.8
alter @VR7[dc] = 0
alter @VR8[dc] = 0
tran 4p 6.749999999999999e-08
meas tran a1 when v(fb)=0.9 rise=1 td=30n
meas tran a5 when v(fb)=0.9 rise=5 td=30n
meas tran f1 when v(fb)=0.9 fall=1 td=a1
meas tran idd avg i(VDD) from=a1 to=a5
let fbper = (a5 - a1) / 4
let ratio = fbper / 1.25e-09
let fbhi = (f1 - a1) / 1.25e-09
let pmw = -idd * 1.8e3
echo ratio_6: fb_period_ns = $&fbper ck_cycles = $&ratio fb_high_ck_cycles = $&fbhi power_mw = $&pmw
alter @VR6[dc] = 0
alter @VR7[dc] = 1.8
alter @VR8[dc] = 0
tran 4p 7.375e-08
meas tran a1 when v(fb)=0.9 rise=1 td=30n
meas tran a5 when v(fb)=0.9 rise=5 td=30n
meas tran f1 when v(fb)=0.9 fall=1 td=a1
meas tran idd avg i(VDD) from=a1 to=a5
let fbper = (a5 - a1) / 4
let ratio = fbper / 1.25e-09
let fbhi = (f1 - a1) / 1.25e-09
let pmw = -idd * 1.8e3
echo ratio_7: fb_period_ns = $&fbper ck_cycles = $&ratio fb_high_ck_cycles = $&fbhi power_mw = $&pmw
alter @VR6[dc] = 0
alter @VR7[dc] = 0
alter @VR8[dc] = 1.8
tran 4p 8e-08
meas tran a1 when v(fb)=0.9 rise=1 td=30n
meas tran a5 when v(fb)=0.9 rise=5 td=30n
meas tran f1 when v(fb)=0.9 fall=1 td=a1
meas tran idd avg i(VDD) from=a1 to=a5
let fbper = (a5 - a1) / 4
let ratio = fbper / 1.25e-09
let fbhi = (f1 - a1) / 1.25e-09
let pmw = -idd * 1.8e3
echo ratio_8: fb_period_ns = $&fbper ck_cycles = $&ratio fb_high_ck_cycles = $&fbhi power_mw = $&pmw
meas tran q integ i(VSENSE) from=29.8n to=30.4n
let cin = q / 1.8 * 1e15
echo ck_charge_cin_ff = $&cin
echo power_800_div8_mw = $&pmw
* step 2: reset. RSTN low for 6 ns with CK running (FB must stay low), then released at two phases,
* during CK high and during CK low; the first FB rise is counted in CK rising edges after the release.
* Also with CK stopped (held high, then low) in reset: FB must be low.
alter @VR6[dc] = 1.8
alter @VR7[dc] = 0
alter @VR8[dc] = 0
alter @VRST[pwl] = [ 0 0 6.6e-09 0 6.7e-09 1.8 ]
tran 4p 3.6600000000000003e-08
meas tran fbmax max v(fb) from=1n to=6.6e-09
meas tran c1 when v(ck)=0.9 rise=1 td=6.65e-09
meas tran b1 when v(fb)=0.9 rise=1 td=6.6e-09
meas tran b2 when v(fb)=0.9 rise=2 td=6.6e-09
let ncy = floor((b1 - c1) / 1.25e-09) + 1
let dly = (b1 - c1 - (ncy - 1) * 1.25e-09) * 1e12
let p2 = (b2 - b1) / 1.25e-09
echo reset_6_ck_high: fb_max_in_reset_v = $&fbmax first_fb_rise_on_ck_edge = $&ncy ck_to_fb_ps = $&dly next_period_ck = $&p2
alter @VRST[pwl] = [ 0 0 7.25e-09 0 7.35e-09 1.8 ]
tran 4p 3.7250000000000006e-08
meas tran fbmax max v(fb) from=1n to=7.25e-09
meas tran c1 when v(ck)=0.9 rise=1 td=7.3e-09
meas tran b1 when v(fb)=0.9 rise=1 td=7.25e-09
meas tran b2 when v(fb)=0.9 rise=2 td=7.25e-09
let ncy = floor((b1 - c1) / 1.25e-09) + 1
let dly = (b1 - c1 - (ncy - 1) * 1.25e-09) * 1e12
let p2 = (b2 - b1) / 1.25e-09
echo reset_6_ck_low: fb_max_in_reset_v = $&fbmax first_fb_rise_on_ck_edge = $&ncy ck_to_fb_ps = $&dly next_period_ck = $&p2
alter @VR6[dc] = 0
alter @VR7[dc] = 1.8
alter @VR8[dc] = 0
alter @VRST[pwl] = [ 0 0 6.6e-09 0 6.7e-09 1.8 ]
tran 4p 4.16e-08
meas tran fbmax max v(fb) from=1n to=6.6e-09
meas tran c1 when v(ck)=0.9 rise=1 td=6.65e-09
meas tran b1 when v(fb)=0.9 rise=1 td=6.6e-09
meas tran b2 when v(fb)=0.9 rise=2 td=6.6e-09
let ncy = floor((b1 - c1) / 1.25e-09) + 1
let dly = (b1 - c1 - (ncy - 1) * 1.25e-09) * 1e12
let p2 = (b2 - b1) / 1.25e-09
echo reset_7_ck_high: fb_max_in_reset_v = $&fbmax first_fb_rise_on_ck_edge = $&ncy ck_to_fb_ps = $&dly next_period_ck = $&p2
alter @VRST[pwl] = [ 0 0 7.25e-09 0 7.35e-09 1.8 ]
tran 4p 4.2250000000000004e-08
meas tran fbmax max v(fb) from=1n to=7.25e-09
meas tran c1 when v(ck)=0.9 rise=1 td=7.3e-09
meas tran b1 when v(fb)=0.9 rise=1 td=7.25e-09
meas tran b2 when v(fb)=0.9 rise=2 td=7.25e-09
let ncy = floor((b1 - c1) / 1.25e-09) + 1
let dly = (b1 - c1 - (ncy - 1) * 1.25e-09) * 1e12
let p2 = (b2 - b1) / 1.25e-09
echo reset_7_ck_low: fb_max_in_reset_v = $&fbmax first_fb_rise_on_ck_edge = $&ncy ck_to_fb_ps = $&dly next_period_ck = $&p2
alter @VR6[dc] = 0
alter @VR7[dc] = 0
alter @VR8[dc] = 1.8
alter @VRST[pwl] = [ 0 0 6.6e-09 0 6.7e-09 1.8 ]
tran 4p 4.66e-08
meas tran fbmax max v(fb) from=1n to=6.6e-09
meas tran c1 when v(ck)=0.9 rise=1 td=6.65e-09
meas tran b1 when v(fb)=0.9 rise=1 td=6.6e-09
meas tran b2 when v(fb)=0.9 rise=2 td=6.6e-09
let ncy = floor((b1 - c1) / 1.25e-09) + 1
let dly = (b1 - c1 - (ncy - 1) * 1.25e-09) * 1e12
let p2 = (b2 - b1) / 1.25e-09
echo reset_8_ck_high: fb_max_in_reset_v = $&fbmax first_fb_rise_on_ck_edge = $&ncy ck_to_fb_ps = $&dly next_period_ck = $&p2
alter @VRST[pwl] = [ 0 0 7.25e-09 0 7.35e-09 1.8 ]
tran 4p 4.725e-08
meas tran fbmax max v(fb) from=1n to=7.25e-09
meas tran c1 when v(ck)=0.9 rise=1 td=7.3e-09
meas tran b1 when v(fb)=0.9 rise=1 td=7.25e-09
meas tran b2 when v(fb)=0.9 rise=2 td=7.25e-09
let ncy = floor((b1 - c1) / 1.25e-09) + 1
let dly = (b1 - c1 - (ncy - 1) * 1.25e-09) * 1e12
let p2 = (b2 - b1) / 1.25e-09
echo reset_8_ck_low: fb_max_in_reset_v = $&fbmax first_fb_rise_on_ck_edge = $&ncy ck_to_fb_ps = $&dly next_period_ck = $&p2
alter @VRST[pwl] = [ 0 0 20n 0 20.1n 1.8 ]
alter @VCK[pulse] = [ 0 1.8 0 100p 100p 1 2 ]
tran 10p 10n
meas tran fbmax max v(fb) from=1n to=10n
echo reset_ck_stopped_high: fb_max_v = $&fbmax
alter @VCK[pulse] = [ 1.8 0 0 100p 100p 1 2 ]
tran 10p 10n
meas tran fbmax max v(fb) from=1n to=10n
echo reset_ck_stopped_low: fb_max_v = $&fbmax
* step 3: top frequency: each ratio at rising CK frequency; correct when 4 FB periods last 4*N CK cycles (within 0.02 cycle);
* the sweep stops at the first failure
alter @VRST[pwl] = [ 0 0 2n 0 2.1n 1.8 ]
alter @VR6[dc] = 1.8
alter @VR7[dc] = 0
alter @VR8[dc] = 0
set fmax = 0
foreach fck 1.65e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9
let pk = 1 / $fck
let tr = pk / 5
if tr gt 100e-12
  let tr = 100e-12
end
let pw = pk / 2 - tr
alter @VCK[pulse] = [ 0 1.8 0 $&tr $&tr $&pw $&pk ]
let tstop = 10e-9 + 6 * 6 * pk
tran 2p $&tstop
let pk = 1 / $fck
let a1 = -1
let a5 = -1
meas tran a1 when v(fb)=0.9 rise=1 td=10n
meas tran a5 when v(fb)=0.9 rise=5 td=10n
let r = (a5 - a1) / (4 * pk)
let ok = (a1 gt 0) * (a5 gt 0) * (abs(r - 6) lt 0.02)
echo ratio 6 f_ghz $fck: ck_cycles_per_fb = $&r ok = $&ok
if ok eq 1
  set fmax = $fck
else
  break
end
end
echo fmax_div6_hz = $fmax
alter @VR6[dc] = 0
alter @VR7[dc] = 1.8
alter @VR8[dc] = 0
set fmax = 0
foreach fck 1.65e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9
let pk = 1 / $fck
let tr = pk / 5
if tr gt 100e-12
  let tr = 100e-12
end
let pw = pk / 2 - tr
alter @VCK[pulse] = [ 0 1.8 0 $&tr $&tr $&pw $&pk ]
let tstop = 10e-9 + 6 * 7 * pk
tran 2p $&tstop
let pk = 1 / $fck
let a1 = -1
let a5 = -1
meas tran a1 when v(fb)=0.9 rise=1 td=10n
meas tran a5 when v(fb)=0.9 rise=5 td=10n
let r = (a5 - a1) / (4 * pk)
let ok = (a1 gt 0) * (a5 gt 0) * (abs(r - 7) lt 0.02)
echo ratio 7 f_ghz $fck: ck_cycles_per_fb = $&r ok = $&ok
if ok eq 1
  set fmax = $fck
else
  break
end
end
echo fmax_div7_hz = $fmax
alter @VR6[dc] = 0
alter @VR7[dc] = 0
alter @VR8[dc] = 1.8
set fmax = 0
foreach fck 1.65e9 1.8e9 2.0e9 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9
let pk = 1 / $fck
let tr = pk / 5
if tr gt 100e-12
  let tr = 100e-12
end
let pw = pk / 2 - tr
alter @VCK[pulse] = [ 0 1.8 0 $&tr $&tr $&pw $&pk ]
let tstop = 10e-9 + 6 * 8 * pk
tran 2p $&tstop
let pk = 1 / $fck
let a1 = -1
let a5 = -1
meas tran a1 when v(fb)=0.9 rise=1 td=10n
meas tran a5 when v(fb)=0.9 rise=5 td=10n
let r = (a5 - a1) / (4 * pk)
let ok = (a1 gt 0) * (a5 gt 0) * (abs(r - 8) lt 0.02)
echo ratio 8 f_ghz $fck: ck_cycles_per_fb = $&r ok = $&ok
if ok eq 1
  set fmax = $fck
else
  break
end
end
echo fmax_div8_hz = $fmax
.endc
.end
