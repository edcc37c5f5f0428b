* dev_phbuf: phase buffer on a near-rail differential input
* run from the project root: ngspice -b benches/dev_phbuf.spice (needs build/cells/phbuf.spice
* and build/dev/tt.spice from make netlists dev-header)
.include build/dev/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cells/phbuf.spice

* supplies: VDD feeds the buffer alone (its current is the figure), VDDL the load cell
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0

* bias line as the bias cell gives it (this buffer draws nothing from it)
IB 0 NB_BUF 10u
XMB NB_BUF NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring stage stand-in: complementary 0 to VDD trapezoids, 225 ps edges, through 50 ohm
VP inp_s 0 PULSE(0 1.8 0 225p 225p 400p 1.25n)
VN inn_s 0 PULSE(1.8 0 0 225p 225p 400p 1.25n)
RP inp_s INP 50
RN inn_s INN 50

* trim code and enable (set per step)
VD0 D0 0 0
VD1 D1 0 0
VD2 D2 0 0
VD3 D3 0 0
VOE OE 0 1.8

* device under test
X1 INP INN D0 D1 D2 D3 OE NB_BUF OUT VDD VSS phbuf

* load: kit clkbuf_8 on its own supply, 30 fF wire, 20 fF after the load cell
Cw OUT 0 30f
Xload OUT VSS VSS VDDL VDDL LOADOUT sky130_fd_sc_hd__clkbuf_8
CLO LOADOUT 0 20f

.options method=trap wnflag=1
.control
set num_threads=1

* step 1: static supply current with the ring stopped either way, and with the bias line off
alter @VP[pulse] = [ 0 0 0 225p 225p 400p 1.25n ]
alter @VN[pulse] = [ 1.8 1.8 0 225p 225p 400p 1.25n ]
op
let iq = -i(VDD) * 1e9
echo idd_static_inp_low_na = $&iq
alter @VP[pulse] = [ 1.8 1.8 0 225p 225p 400p 1.25n ]
alter @VN[pulse] = [ 0 0 0 225p 225p 400p 1.25n ]
op
let iq = -i(VDD) * 1e9
echo idd_static_inp_high_na = $&iq
alter IB dc = 0
op
let iq = -i(VDD) * 1e9
echo idd_bias_off_na = $&iq
alter IB dc = 10u

* step 2: 800 MHz: duty at every trim code (two's complement D3..D0), delay, power and the
* charge each input takes on its rising edge (effective input capacitance)
alter @VP[pulse] = [ 0 1.8 0 225p 225p 400p 1.25n ]
alter @VN[pulse] = [ 1.8 0 0 225p 225p 400p 1.25n ]
foreach code 8 9 10 11 12 13 14 15 0 1 2 3 4 5 6 7
  let b3 = floor($code / 8)
  let b2 = floor($code / 4) - 2 * b3
  let b1 = floor($code / 2) - 4 * b3 - 2 * b2
  let b0 = $code - 8 * b3 - 4 * b2 - 2 * b1
  alter @VD0[dc] = $&b0 * 1.8
  alter @VD1[dc] = $&b1 * 1.8
  alter @VD2[dc] = $&b2 * 1.8
  alter @VD3[dc] = $&b3 * 1.8
  tran 6.25p 1e-08 0 6.25p
  meas tran tr1 when v(out)=0.9 rise=1 td=5e-09
  meas tran tf1 when v(out)=0.9 fall=1 td=tr1
  meas tran tr3 when v(out)=0.9 rise=3 td=5e-09
  meas tran tf3 when v(out)=0.9 fall=1 td=tr3
  meas tran idd avg i(VDD) from=tr1 to=tr3
  let tdx = tr1 - 0.5e-9
  meas tran tx when v(inp)=v(inn) rise=1 td=tdx
  meas tran txf when v(inp)=v(inn) fall=1 td=tx
  let per = (tr3 - tr1) / 2
  let duty = 100 * ((tf1 - tr1) + (tf3 - tr3)) / 2 / per
  let sv = $code - 16 * floor($code / 8)
  echo code $&sv duty_pct = $&duty
  if $code = 0
    let dr = (tr1 - tx) * 1e12
    let df = (tf1 - txf) * 1e12
    let pmw = -idd * 1.8e3
    let qin = (v(inp_s) - v(inp)) / 50
    meas tran qrise integ qin from=tx-0.3n to=tx+0.3n
    let cin = qrise / 1.8 * 1e15
    echo duty_code0_pct = $&duty
    echo delay_rise_ps = $&dr
    echo delay_fall_ps = $&df
    echo power_mw = $&pmw
    echo input_charge_over_swing_ff = $&cin
  end
end
alter @VD0[dc] = 0
alter @VD1[dc] = 0
alter @VD2[dc] = 0
alter @VD3[dc] = 0

* step 3: code 0 on other inputs: faster and slower edges (same 50 % input), a swing short of
* both rails
alter @VP[pulse] = [ 0 1.8 0 100p 100p 525p 1.25n ]
alter @VN[pulse] = [ 1.8 0 0 100p 100p 525p 1.25n ]
tran 6.25p 1e-08 0 6.25p
meas tran tr1 when v(out)=0.9 rise=1 td=5e-09
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr3 when v(out)=0.9 rise=3 td=5e-09
meas tran tf3 when v(out)=0.9 fall=1 td=tr3
let duty = 100 * ((tf1 - tr1) + (tf3 - tr3)) / (tr3 - tr1)
echo edges 100 ps: duty_pct = $&duty
alter @VP[pulse] = [ 0 1.8 0 400p 400p 225p 1.25n ]
alter @VN[pulse] = [ 1.8 0 0 400p 400p 225p 1.25n ]
tran 6.25p 1e-08 0 6.25p
meas tran tr1 when v(out)=0.9 rise=1 td=5e-09
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr3 when v(out)=0.9 rise=3 td=5e-09
meas tran tf3 when v(out)=0.9 fall=1 td=tr3
let duty = 100 * ((tf1 - tr1) + (tf3 - tr3)) / (tr3 - tr1)
echo edges 400 ps: duty_pct = $&duty
alter @VP[pulse] = [ 0.3 1.5 0 225p 225p 400p 1.25n ]
alter @VN[pulse] = [ 1.5 0.3 0 225p 225p 400p 1.25n ]
tran 6.25p 1e-08 0 6.25p
meas tran tr1 when v(out)=0.9 rise=1 td=5e-09
meas tran tf1 when v(out)=0.9 fall=1 td=tr1
meas tran tr3 when v(out)=0.9 rise=3 td=5e-09
meas tran tf3 when v(out)=0.9 fall=1 td=tr3
meas tran omin min v(out) from=tr1 to=tr3
meas tran omax max v(out) from=tr1 to=tr3
let duty = 100 * ((tf1 - tr1) + (tf3 - tr3)) / (tr3 - tr1)
echo swing 0.3 to 1.5 V: duty_pct = $&duty out_min_v = $&omin out_max_v = $&omax

* step 4: OE off at 4.1 ns and on at 9.1 ns: widths of a pulse after OE falls and of the first
* after OE rises, the highest output while held
alter @VP[pulse] = [ 0 1.8 0 225p 225p 400p 1.25n ]
alter @VN[pulse] = [ 1.8 0 0 225p 225p 400p 1.25n ]
alter @VOE[pulse] = [ 1.8 0 4.1n 100p 100p 5n 100n ]
tran 6.25p 1.6e-08 0 6.25p
meas tran held max v(out) from=7e-09 to=9.1e-09
meas tran tfirst when v(out)=0.9 rise=1 td=9.1e-09
meas tran tfirstfall when v(out)=0.9 fall=1 td=tfirst
meas tran tlast when v(out)=0.9 rise=3 td=2e-09
meas tran tlastfall when v(out)=0.9 fall=1 td=tlast
let wf = (tfirstfall - tfirst) / 1.25e-9 * 100
let wl = (tlastfall - tlast) / 1.25e-9 * 100
echo oe_first_pulse_pct = $&wf oe_last_pulse_pct = $&wl held_max_v = $&held
quit
.endc
.end
