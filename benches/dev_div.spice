* dev_div: div (2/3 prescaler, 3/4 counter) at the fast corner: top frequency of each ratio, through
* its clock buffer (phbuf) and from a kit clock buffer
* Run from the project root: ngspice -b benches/dev_div.spice
* (needs build/dev/ff.spice from python3 benches/dev_header.py ff, build/cells/div.spice, phbuf.spice)
.include build/dev/ff.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/cells/phbuf.spice
.include build/cells/div.spice

* supplies: VDD feeds the divider alone (its current is a figure), VDDB the buffers, VDDL the kit cells
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VDDL VDDL 0 {vdd}

* NB_BUF: 10 uA into the bias cell's line diode (nfet W=2 L=1), as the bias cell gives it
IBUF VDDB NBBUF 10u
XNB NBBUF NBBUF 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ring stage 2 stand-in: the vco's S2P/S2N at the top of band 7 swing about 0.4 V each around
* VDD - 0.25 V at fast; each side through 2 kohm, about the ring's own node resistance (Vsw / I)
VS2P S2PS 0 SIN({vdd-0.25} 0.2 2e9 0 0 0)
VS2N S2NS 0 SIN({vdd-0.25} 0.2 2e9 0 0 180)
RS2P S2PS S2P 2k
RS2N S2NS S2N 2k

* the divider's clock buffer and the dummy on the same stage, as in pll_analog
XDIVBUF S2P S2N 0 0 0 0 VDDB NBBUF DCK VDDB 0 phbuf
XDUM2 S2N S2P 0 0 0 0 0 NBBUF DUM2 VDDB 0 phbuf

* ratio select (one-hot) and reset
VR6 R6 0 0
VR7 R7 0 0
VR8 R8 0 {vdd}
VRST RSTN 0 PWL(0 0 2n 0 2.1n {vdd})

* device under test, loaded by the PFD's FB receiver (kit inv_2) and 10 fF wire
X1 DCK R6 R7 R8 RSTN FB FBL VDD 0 div
CFBL FBL 0 30f
CW FB 0 10f
XRX FB 0 0 VDDL VDDL FBRX sky130_fd_sc_hd__inv_2

* a second divider clocked from a kit clkbuf_4 with edges of a fifth of the period: the
* divider's own limit
VCK CKS 0 PULSE(0 {vdd} 0 50p 50p 150p 400p)
XDRV CKS 0 0 VDDL VDDL DCK2 sky130_fd_sc_hd__clkbuf_4
X2 DCK2 R6 R7 R8 RSTN FB2 FBL2 VDD2 0 div
CFBL2 FBL2 0 30f
VDD2 VDD2 0 {vdd}
CW2 FB2 0 10f
XRX2 FB2 0 0 VDDL VDDL FBRX2 sky130_fd_sc_hd__inv_2

.option method=trap wnflag=1
.control
set num_threads=1

* step 1: each ratio at rising clock frequency; a ratio counts right when four FB periods last
* 4 N clock periods within 0.02 of a period; a sweep stops when the kit-clocked divider fails
* ratio 6
set fmax2 = 0
alter VR6 dc = 1.89
alter VR7 dc = 0
alter VR8 dc = 0
set fmax = 0
set fmax2 = 0
foreach fck 2.4e9 2.8e9 3.2e9 3.6e9 4.0e9 4.4e9 4.8e9
  alter @VS2P[sin] = [ 1.64 0.2 $fck 0 0 0 ]
  alter @VS2N[sin] = [ 1.64 0.2 $fck 0 0 180 ]
  let pk = 1 / $fck
  let tr = pk / 5
  let pw = pk / 2 - tr
  alter @VCK[pulse] = [ 0 1.89 0 $&tr $&tr $&pw $&pk ]
  let tstop = 8e-9 + 7 * 6 * pk
  let tmax = pk / 40
  tran $&tmax $&tstop 0 $&tmax
  let a1 = -1
  let a5 = -1
  meas tran a1 when v(fb)=0.945 rise=1 td=6n
  meas tran a5 when v(fb)=0.945 rise=5 td=6n
  let r = (a5 - a1) / (4 * pk)
  let ok = (a1 gt 0) * (a5 gt 0) * (abs(r - 6) lt 0.02)
  let b1 = -1
  let b5 = -1
  meas tran b1 when v(fb2)=0.945 rise=1 td=6n
  meas tran b5 when v(fb2)=0.945 rise=5 td=6n
  let r2 = (b5 - b1) / (4 * pk)
  let ok2 = (b1 gt 0) * (b5 gt 0) * (abs(r2 - 6) lt 0.02)
  echo ratio 6 f_hz $fck: through phbuf ck_periods_per_fb = $&r ok = $&ok, from clkbuf_4 = $&r2 ok = $&ok2
  if ok eq 1
    set fmax = $fck
  end
  if ok2 eq 1
    set fmax2 = $fck
  end
  if ok2 eq 0
    break
  end
end
echo ratio 6 top_hz through phbuf = $fmax, from clkbuf_4 = $fmax2

* ratio 7
set fmax2 = 0
alter VR6 dc = 0
alter VR7 dc = 1.89
alter VR8 dc = 0
set fmax = 0
set fmax2 = 0
foreach fck 2.4e9 2.8e9 3.2e9 3.6e9 4.0e9 4.4e9 4.8e9
  alter @VS2P[sin] = [ 1.64 0.2 $fck 0 0 0 ]
  alter @VS2N[sin] = [ 1.64 0.2 $fck 0 0 180 ]
  let pk = 1 / $fck
  let tr = pk / 5
  let pw = pk / 2 - tr
  alter @VCK[pulse] = [ 0 1.89 0 $&tr $&tr $&pw $&pk ]
  let tstop = 8e-9 + 7 * 7 * pk
  let tmax = pk / 40
  tran $&tmax $&tstop 0 $&tmax
  let a1 = -1
  let a5 = -1
  meas tran a1 when v(fb)=0.945 rise=1 td=6n
  meas tran a5 when v(fb)=0.945 rise=5 td=6n
  let r = (a5 - a1) / (4 * pk)
  let ok = (a1 gt 0) * (a5 gt 0) * (abs(r - 7) lt 0.02)
  let b1 = -1
  let b5 = -1
  meas tran b1 when v(fb2)=0.945 rise=1 td=6n
  meas tran b5 when v(fb2)=0.945 rise=5 td=6n
  let r2 = (b5 - b1) / (4 * pk)
  let ok2 = (b1 gt 0) * (b5 gt 0) * (abs(r2 - 7) lt 0.02)
  echo ratio 7 f_hz $fck: through phbuf ck_periods_per_fb = $&r ok = $&ok, from clkbuf_4 = $&r2 ok = $&ok2
  if ok eq 1
    set fmax = $fck
  end
  if ok2 eq 1
    set fmax2 = $fck
  end
  if ok2 eq 0
    break
  end
end
echo ratio 7 top_hz through phbuf = $fmax, from clkbuf_4 = $fmax2

* ratio 8
set fmax2 = 0
alter VR6 dc = 0
alter VR7 dc = 0
alter VR8 dc = 1.89
set fmax = 0
set fmax2 = 0
foreach fck 2.4e9 2.8e9 3.2e9 3.6e9 4.0e9 4.4e9 4.8e9
  alter @VS2P[sin] = [ 1.64 0.2 $fck 0 0 0 ]
  alter @VS2N[sin] = [ 1.64 0.2 $fck 0 0 180 ]
  let pk = 1 / $fck
  let tr = pk / 5
  let pw = pk / 2 - tr
  alter @VCK[pulse] = [ 0 1.89 0 $&tr $&tr $&pw $&pk ]
  let tstop = 8e-9 + 7 * 8 * pk
  let tmax = pk / 40
  tran $&tmax $&tstop 0 $&tmax
  let a1 = -1
  let a5 = -1
  meas tran a1 when v(fb)=0.945 rise=1 td=6n
  meas tran a5 when v(fb)=0.945 rise=5 td=6n
  let r = (a5 - a1) / (4 * pk)
  let ok = (a1 gt 0) * (a5 gt 0) * (abs(r - 8) lt 0.02)
  let b1 = -1
  let b5 = -1
  meas tran b1 when v(fb2)=0.945 rise=1 td=6n
  meas tran b5 when v(fb2)=0.945 rise=5 td=6n
  let r2 = (b5 - b1) / (4 * pk)
  let ok2 = (b1 gt 0) * (b5 gt 0) * (abs(r2 - 8) lt 0.02)
  echo ratio 8 f_hz $fck: through phbuf ck_periods_per_fb = $&r ok = $&ok, from clkbuf_4 = $&r2 ok = $&ok2
  if ok eq 1
    set fmax = $fck
  end
  if ok2 eq 1
    set fmax2 = $fck
  end
  if ok2 eq 0
    break
  end
end
echo ratio 8 top_hz through phbuf = $fmax, from clkbuf_4 = $fmax2

* step 2: /8 at 3.2 GHz from the kit clock buffer, the divider's supply power
alter VR6 dc = 0
alter VR7 dc = 0
alter VR8 dc = 1.89
alter @VCK[pulse] = [ 0 1.89 0 62.5e-12 62.5e-12 93.75e-12 312.5e-12 ]
tran 8e-12 30e-9 0 8e-12
meas tran idd avg i(VDD2) from=10n to=30n
let pmw = -idd * 1.89e3
echo power_3200_div8_mw = $&pmw
.endc
.end
