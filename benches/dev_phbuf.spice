* dev_phbuf: phbuf at tt, duty and trim, delay, glitch-free enable, supply current, input capacitance
* run from the project root: ngspice -b benches/dev_phbuf.spice (needs build/cells/phbuf.spice, build/dev/tt.spice)
.include build/dev/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cells/phbuf.spice

* supplies: VDD feeds the buffer alone (its current is the figure), VDDL feeds the load cell
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0

* bias line: 10 uA into the reference diode, nfet W=2 L=1 (as in the bias cell)
IB 0 NB_BUF 10u
XMB NB_BUF NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring stage stand-in: complementary trapezoids with 150 ps edges through 50 ohm (set per step)
VP inp_s 0 PULSE(0.6 1.2 0 150p 150p 475p 1.25n) AC 1
VN inn_s 0 PULSE(1.2 0.6 0 150p 150p 475p 1.25n)
RP inp_s INP 50
RN inn_s INN 50

* trim code and enable (set per step)
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VOE OE 0 {vdd}

* device under test
X1 INP INN D0 D1 D2 D3 OE NB_BUF OUT VDD VSS phbuf

* load: kit clkbuf_8 on its own supply, 30 fF wire, 20 fF after the load cell
Cw OUT 0 30f
Xload OUT VSS VSS VDDL VDDL LOADOUT sky130_fd_sc_hd__clkbuf_8
CLO LOADOUT 0 20f

.option method=trap
.control
set num_threads=1

* step 1: input capacitance seen by the ring at 800 MHz (small signal at INP); static supply current,
* also with the bias line off (NB_BUF at 0, as when the bias cell is disabled)
alter @VP[pulse] = [ 0.9 0.9 0 150p 150p 475p 1.25n ]
alter @VN[pulse] = [ 0.9 0.9 0 150p 150p 475p 1.25n ]
ac lin 1 800e6 800e6
let cin = imag((v(inp_s) - v(inp)) / 50 / v(inp)) / (2 * pi * 800e6) * 1e15
echo cin_balanced_ff = $&cin
op
let iq = -i(VDD) * 1e6
echo idd_static_balanced_ua = $&iq
alter @VP[pulse] = [ 1.2 1.2 0 150p 150p 475p 1.25n ]
alter @VN[pulse] = [ 0.6 0.6 0 150p 150p 475p 1.25n ]
ac lin 1 800e6 800e6
let cin = imag((v(inp_s) - v(inp)) / 50 / v(inp)) / (2 * pi * 800e6) * 1e15
echo cin_inp_high_ff = $&cin
op
let iq = -i(VDD) * 1e6
echo idd_static_out_high_ua = $&iq
alter @VP[pulse] = [ 0.6 0.6 0 150p 150p 475p 1.25n ]
alter @VN[pulse] = [ 1.2 1.2 0 150p 150p 475p 1.25n ]
ac lin 1 800e6 800e6
let cin = imag((v(inp_s) - v(inp)) / 50 / v(inp)) / (2 * pi * 800e6) * 1e15
echo cin_inp_low_ff = $&cin
op
let iq = -i(VDD) * 1e6
echo idd_static_out_low_ua = $&iq
alter IB dc = 0
op
let iq = -i(VDD) * 1e9
echo idd_bias_off_na = $&iq
alter IB dc = 10u

* step 2: 800 MHz, CM 0.9 V, 0.6 V swing each input: duty for every trim code, two's complement D3..D0
alter @VP[pulse] = [ 0.6 1.2 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 1.2 0.6 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let b3 = floor($code / 8)
let b2 = floor($code / 4) - 2 * b3
let b1 = floor($code / 2) - 4 * b3 - 2 * b2
let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
alter @VD0[dc] = $&b0 * 1.8
alter @VD1[dc] = $&b1 * 1.8
alter @VD2[dc] = $&b2 * 1.8
alter @VD3[dc] = $&b3 * 1.8
tran 2p 1.75e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 1.1874999999999999e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
let sv = $code - 16 * floor($code / 8)
echo code $code signed $&sv duty_pct = $&duty power_mw = $&pmw
if $code = 0
  echo duty_800_code0_pct = $&duty
  echo delay_rise_ps = $&dr
  echo delay_fall_ps = $&df
  echo power_800_mw = $&pmw
end
if $code = 7
  echo duty_800_plus7_pct = $&duty
end
if $code = 9
  echo duty_800_minus7_pct = $&duty
end
if $code = 8
  echo duty_800_minus8_pct = $&duty
end
end
alter @VD0[dc] = 0
alter @VD1[dc] = 0
alter @VD2[dc] = 0
alter @VD3[dc] = 0

* step 3: code 0000: duty, delay and power over input CM, swing and frequency
alter @VP[pulse] = [ 0.45 0.75 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 0.75 0.45 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
tran 2p 1.75e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 1.1874999999999999e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 0.6 swing 0.3 f_mhz 800: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 1.05 1.35 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 1.35 1.05 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
tran 2p 1.75e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 1.1874999999999999e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 1.2 swing 0.3 f_mhz 800: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 0 1.2 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 1.2 0 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
tran 2p 1.75e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 1.1874999999999999e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 0.6 swing 1.2 f_mhz 800: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 0.6 1.8 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 1.8 0.6 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
tran 2p 1.75e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 1.1874999999999999e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 1.2 swing 1.2 f_mhz 800: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 0 1.8 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 1.8 0 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
tran 2p 1.75e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 1.1874999999999999e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 0.9 swing 1.8 f_mhz 800: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 0.6 1.2 0 1.5e-10 1.5e-10 9.61111e-10 2.22222e-09 ]
alter @VN[pulse] = [ 1.2 0.6 0 1.5e-10 1.5e-10 9.61111e-10 2.22222e-09 ]
tran 2p 3.111111111111111e-08
meas tran tr1 when v(out)=0.9 rise=1 td=1.7777777777777777e-08
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=1.7777777777777777e-08
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 2.111111111111111e-09
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 0.9 swing 0.6 f_mhz 450: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 0.6 1.2 0 1.5e-10 1.5e-10 2.07143e-10 7.14286e-10 ]
alter @VN[pulse] = [ 1.2 0.6 0 1.5e-10 1.5e-10 2.07143e-10 7.14286e-10 ]
tran 2p 1e-08
meas tran tr1 when v(out)=0.9 rise=1 td=5.714285714285714e-09
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=5.714285714285714e-09
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 6.785714285714285e-10
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 0.9 swing 0.6 f_mhz 1400: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 0.45 0.75 0 1.5e-10 1.5e-10 2.07143e-10 7.14286e-10 ]
alter @VN[pulse] = [ 0.75 0.45 0 1.5e-10 1.5e-10 2.07143e-10 7.14286e-10 ]
tran 2p 1e-08
meas tran tr1 when v(out)=0.9 rise=1 td=5.714285714285714e-09
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=5.714285714285714e-09
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 6.785714285714285e-10
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 0.6 swing 0.3 f_mhz 1400: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
alter @VP[pulse] = [ 1.05 1.35 0 1.5e-10 1.5e-10 2.07143e-10 7.14286e-10 ]
alter @VN[pulse] = [ 1.35 1.05 0 1.5e-10 1.5e-10 2.07143e-10 7.14286e-10 ]
tran 2p 1e-08
meas tran tr1 when v(out)=0.9 rise=1 td=5.714285714285714e-09
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr5 when v(out)=0.9 rise=5 td=5.714285714285714e-09
meas tran tf5 when v(out)=0.9 fall=1 td=tr5
let tdx = tr1 - 6.785714285714285e-10
meas tran tx when v(inp)=v(inn) rise=1 td=tdx
meas tran txf when v(inp)=v(inn) fall=1 td=tx
meas tran idd avg i(VDD) from=tr1 to=tr5
let per = (tr5 - tr1) / 4
let duty = 100 * ((tf1 - tr1) + (tf5 - tr5)) / 2 / per
let dr = (tr1 - tx) * 1e12
let df = (tf1 - txf) * 1e12
let pmw = -idd * 1.8e3
echo cond cm 1.2 swing 0.3 f_mhz 1400: duty_pct = $&duty delay_rise_ps = $&dr delay_fall_ps = $&df power_mw = $&pmw
* step 4: OE = 0 at 800 MHz: OUT held low, supply current
alter @VP[pulse] = [ 0.6 1.2 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VN[pulse] = [ 1.2 0.6 0 1.5e-10 1.5e-10 4.75e-10 1.25e-09 ]
alter @VOE[dc] = 0
tran 2p 1.75e-08
meas tran idd avg i(VDD) from=1e-08 to=1.5000000000000002e-08
meas tran vmax max v(out) from=1e-08 to=1.5000000000000002e-08
let pmw = -idd * 1.8e3
echo oe0_power_mw = $&pmw
echo oe0_out_max_v = $&vmax

* step 5: an OE rise, then an OE fall, at 50 phases over one period (25 ps steps); the first pulse
* after the edge must be whole: present at 0.3 V and 1.5 V and no narrower than 40 % of the period.
* The sweep also brackets the instant where the decision moves to the next edge, for step 6.
set runts = 0
set wmin = 1
set prevd = 0
set prevr = 0
set prevo = 1
set ea = 0
set ta0 = 0
set tb0 = 0
set ta1 = 0
set tb1 = 0
foreach ph 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99
let dir = floor($ph / 50)
let te = 4.9e-9 + ($ph - 50 * dir) * 25e-12
let te2 = te + 100e-12
let tstop = te + 3.5e-9
if dir = 0
  alter @VOE[pwl] = [ 0 0 $&te 0 $&te2 1.8 ]
else
  alter @VOE[pwl] = [ 0 1.8 $&te 1.8 $&te2 0 ]
end
tran 4p $&tstop
let dir = floor($ph / 50)
let te = 4.9e-9 + ($ph - 50 * dir) * 25e-12
let tp = te - 25e-12
let r03 = -1
let r15 = -1
let r09 = -1
meas tran r09 when v(out)=0.9 rise=1 td=te
meas tran r03 when v(out)=0.3 rise=1 td=te
if dir = 0
  let d = r09 - te
  if (d gt $prevd + 0.6e-9) and ($ph gt 0)
    set ta0 = "$&tp"
    set tb0 = "$&te"
    set ea = "$prevr"
  end
  set prevd = "$&d"
  set prevr = "$&r09"
else
  let o = r09 gt 0
  if (o eq 1) and ($prevo eq 0)
    set ta1 = "$&tp"
    set tb1 = "$&te"
  end
  set prevo = "$&o"
end
if r03 gt 0
  meas tran f03 when v(out)=0.3 fall=1 td=r03
  meas tran r15 when v(out)=1.5 rise=1 td=te
  let w = (f03 - r03) / 1.25e-09
  if w lt $wmin
    set wmin = "$&w"
  end
  if (r15 lt 0) or (r15 gt f03) or (w lt 0.4)
    let rn = $runts + 1
    set runts = "$&rn"
    echo runt after OE edge at $&te
  end
end
end
let wp = $wmin * 100
echo oe_sweep_runts = $runts
echo oe_sweep_min_first_pulse_pct = $&wp
echo enable decision between $ta0 and $tb0, disable decision between $ta1 and $tb1

* step 6: bisect each decision instant to 25 fs (10 halvings), then put the OE edge 3, 1, 0.1 and 0.01 ps
* either side of it: the narrowest first pulse shows how wide the flop's metastable window is
repeat 10
  let tm = ($ta0 + $tb0) / 2
  let tm2 = tm + 100e-12
  let tstop = tm + 3.5e-9
  alter @VOE[pwl] = [ 0 0 $&tm 0 $&tm2 1.8 ]
  tran 4p $&tstop
  let tm = ($ta0 + $tb0) / 2
  let r09 = -1
  meas tran r09 when v(out)=0.9 rise=1 td=tm
  if r09 lt $ea + 0.6e-9
    set ta0 = "$&tm"
  else
    set tb0 = "$&tm"
  end
end
repeat 10
  let tm = ($ta1 + $tb1) / 2
  let tm2 = tm + 100e-12
  let tstop = tm + 3.5e-9
  alter @VOE[pwl] = [ 0 1.8 $&tm 1.8 $&tm2 0 ]
  tran 4p $&tstop
  let tm = ($ta1 + $tb1) / 2
  let r09 = -1
  meas tran r09 when v(out)=0.9 rise=1 td=tm
  if r09 gt 0
    set tb1 = "$&tm"
  else
    set ta1 = "$&tm"
  end
end
set worst = 1
foreach dir 0 1
foreach off -3e-12 -1e-12 -1e-13 -1e-14 1e-14 1e-13 1e-12 3e-12
  if $dir eq 0
    let tm = ($ta0 + $tb0) / 2 + $off
  else
    let tm = ($ta1 + $tb1) / 2 + $off
  end
  let tm2 = tm + 100e-12
  let tstop = tm + 3.5e-9
  if $dir eq 0
    alter @VOE[pwl] = [ 0 0 $&tm 0 $&tm2 1.8 ]
  else
    alter @VOE[pwl] = [ 0 1.8 $&tm 1.8 $&tm2 0 ]
  end
  tran 2p $&tstop
  if $dir eq 0
    let tm = ($ta0 + $tb0) / 2 + $off
  else
    let tm = ($ta1 + $tb1) / 2 + $off
  end
  let r03 = -1
  let r15 = -1
  meas tran r03 when v(out)=0.3 rise=1 td=tm
  if r03 gt 0
    meas tran f03 when v(out)=0.3 fall=1 td=r03
    meas tran r15 when v(out)=1.5 rise=1 td=tm
    let w = (f03 - r03) / 1.25e-9 * 100
    let full = (r15 gt 0) * (r15 lt f03)
    echo OE edge dir $dir at decision $off s: first pulse width_pct_at_0.3V = $&w reaches_1.5V = $&full
    if w lt $worst * 100
      let ww = w / 100
      set worst = "$&ww"
    end
  else
    echo OE edge dir $dir at decision $off s: no pulse follows
  end
end
end
let wp = $worst * 100
echo oe_meta_min_pulse_pct = $&wp

* step 7: OE toggled 20 times at seeded random instants (numpy default_rng(1)) over 100 ns at 800 MHz;
* pulses counted at 0.3, 0.9 and 1.5 V (equal when none is partial), narrowest pulse at 0.9 V
alter @VOE[pwl] = [ 0 0 14.3701n 0 14.4701n 1.8 23.5276n 1.8 23.6276n 0 25.8161n 0 25.9161n 1.8 29.4972n 1.8 29.5972n 0 34.5589n 0 34.6589n 1.8 36.1152n 1.8 36.2152n 0 38.0748n 0 38.1748n 1.8 40.3569n 1.8 40.4569n 0 46.6677n 0 46.7677n 1.8 48.4061n 1.8 48.5061n 0 51.0008n 0 51.1008n 1.8 53.7264n 1.8 53.8264n 0 56.0167n 0 56.1167n 1.8 58.2803n 1.8 58.3803n 0 74.3319n 0 74.4319n 1.8 76.5314n 1.8 76.6314n 0 79.8049n 0 79.9049n 1.8 83.1824n 1.8 83.2824n 0 93.5839n 0 93.6839n 1.8 95.4136n 1.8 95.5136n 0 ]
tran 4p 100n
let npul = 0
let wmn = 1
let ix = 1
while ix lt 200
  let a = -1
  meas tran a when v(out)=0.9 rise=$&ix
  if a lt 0
    break
  end
  meas tran b when v(out)=0.9 fall=1 td=a
  let w = (b - a) / 1.25e-09
  if w lt wmn
    let wmn = w
  end
  let npul = npul + 1
  let ix = ix + 1
end
let n03 = 0
let ix = 1
while ix lt 200
  let a = -1
  meas tran a when v(out)=0.3 rise=$&ix
  if a lt 0
    break
  end
  let n03 = n03 + 1
  let ix = ix + 1
end
let n15 = 0
let ix = 1
while ix lt 200
  let a = -1
  meas tran a when v(out)=1.5 rise=$&ix
  if a lt 0
    break
  end
  let n15 = n15 + 1
  let ix = ix + 1
end
let wp = wmn * 100
echo oe_random_pulses_at_03_09_15_v = $&n03 $&npul $&n15
echo oe_random_min_width_pct = $&wp
.endc
.end
