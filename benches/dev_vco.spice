dev_vco: tuning curves, IREP, swing, start-up and supply current of the vco at tt
* Run from the project root: ngspice -b benches/dev_vco.spice
* (needs build/dev/tt.spice, build/cells/vco.spice and build/cells/phbuf.spice)
* Models and cells
.include build/dev/tt.spice
.include build/cells/vco.spice
.include build/cells/phbuf.spice

* Supplies: VDD feeds the vco alone (its current is the figure), VDDB the phase buffers and
* the reference currents
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* NB_VI and NB_BUF: 10 uA each into the bias cell's reference diode (nfet W=2 L=1)
iref vddb nbvi 10u
xdref nbvi nbvi 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
irefb vddb nbbuf 10u
xdrefb nbbuf nbbuf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* Control voltages VCP/VCN (op-amp outputs) at CM 0.9 V through 50 ohm; AC drive is differential
vcp vcps 0 dc 0.9 ac 0.5
vcn vcns 0 dc 0.9 ac -0.5
rcp vcps vcp 50
rcn vcns vcn 50

* Band bits and EN: CMOS levels through 50 ohm; EN high from the DC point (no kick, no .ic)
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
ven ens 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
rb0 b0s b0 50
rb1 b1s b1 50
rb2 b2s b2 50
ren ens en 50

* IREP into the pump's diode-connected PMOS, held here at VDD - 0.7 V
virep irepv 0 {vdd-0.7}
rirep irepv irep 1

* The cell
xvco vcp vcn b0 b1 b2 en nbvi irep s1p s1n s2p s2n s3p s3n s4p s4n vdd 0 vco

* Load: two phase buffers a stage, as in the real deck (INP/INN and the inverse), no trim,
* enabled; each OUT carries 30 fF wire + 20 fF estimate for the clkbuf_8 input
xb1p s1p s1n 0 0 0 0 vddb nbbuf o1p vddb 0 phbuf
xb1n s1n s1p 0 0 0 0 vddb nbbuf o1n vddb 0 phbuf
xb2p s2p s2n 0 0 0 0 vddb nbbuf o2p vddb 0 phbuf
xb2n s2n s2p 0 0 0 0 vddb nbbuf o2n vddb 0 phbuf
xb3p s3p s3n 0 0 0 0 vddb nbbuf o3p vddb 0 phbuf
xb3n s3n s3p 0 0 0 0 vddb nbbuf o3n vddb 0 phbuf
xb4p s4p s4n 0 0 0 0 vddb nbbuf o4p vddb 0 phbuf
xb4n s4n s4p 0 0 0 0 vddb nbbuf o4n vddb 0 phbuf
co1p o1p 0 50f
co1n o1n 0 50f
co2p o2p 0 50f
co2n o2n 0 50f
co3p o3p 0 50f
co3n o3n 0 50f
co4p o4p 0 50f
co4n o4n 0 50f

.option method=trap
.control
set num_threads=1

* step 1: EN = 0, all bands on: the vco must draw nothing
alter vb0 dc = 1.8
alter vb1 dc = 1.8
alter vb2 dc = 1.8
alter @ven[pulse] = [ 0 0 0 100p 100p 1 2 ]
op
let idd_off = -i(vdd) * 1e6
let irep_off = i(virep) * 1e6
echo idd_off_ua = $&idd_off irep_off_ua = $&irep_off
alter @ven[pulse] = [ 1.8 1.8 0 100p 100p 1 2 ]

* step 2: speed of the Gm path, band 2: differential AC at VCP/VCN to IREP and to the sum node
alter vb0 dc = 0
alter vb1 dc = 1.8
alter vb2 dc = 0
ac dec 20 1e5 1e10
let girep = mag(i(virep))
let g0 = girep[0]
let thr = 0.7071 * g0
meas ac f3db_irep when girep = $&thr fall=1
let gvbp = mag(v(xvco.vbp))
let gp0 = gvbp[0]
let thrp = 0.7071 * gp0
meas ac f3db_vbp when gvbp = $&thrp fall=1
let gm_irep = g0 * 1e6
echo direp_dvd_ua_per_v = $&gm_irep
let f3i = f3db_irep / 1e6
let f3p = f3db_vbp / 1e6
echo f3db_irep_mhz = $&f3i f3db_vbp_mhz = $&f3p
* input capacitance of VCP under differential drive, at 100 MHz (point 60 of the sweep)
let yin = -i(vcp) / v(vcp)
let fcin = frequency[60]
let cin_ff = imag(yin[60]) / (2 * pi * fcin) * 1e15
echo vcp_cin_ff = $&cin_ff at $&fcin Hz

* step 2b: IREP against its pin voltage (the pump's diode), band 2, at the DC point
dc virep 0.6 1.4 0.4
let irep_pin = i(virep) * 1e6
print irep_pin

* step 3: tuning, one 40 ns transient a point from the DC point, 14 ps steps (50 a cycle at
* 1.43 GHz), measured from 12 ns over 4 periods: all codes at Vd = 0, -0.4, +0.4, then band 2
* (nearest 800 MHz) from -0.5 to +0.5 V
foreach vdv 0 -0.4 0.4
  foreach cc 0 1 2 3 4 5 6 7
    let c = $cc
    let b0v = (c - 2 * floor(c / 2)) * 1.8
    let b1v = (floor(c / 2) - 2 * floor(c / 4)) * 1.8
    let b2v = floor(c / 4) * 1.8
    let vcpv = 0.9 + $vdv / 2
    let vcnv = 0.9 - $vdv / 2
    alter vb0 dc = $&b0v
    alter vb1 dc = $&b1v
    alter vb2 dc = $&b2v
    alter vcp dc = $&vcpv
    alter vcn dc = $&vcnv
    tran 14p 40n
    meas tran tper trig v(s1p) val=0.9 rise=1 td=12n targ v(s1p) val=0.9 rise=5 td=12n
    meas tran idd avg i(vdd) from=12n to=40n
    meas tran irep avg i(virep) from=12n to=40n
    let f_mhz = 4 / tper / 1e6
    let idd_ma = -idd * 1e3
    let irep_ua = irep * 1e6
    echo tune code = $cc vd = $vdv f_mhz = $&f_mhz irep_ua = $&irep_ua idd_ma = $&idd_ma
  end
end
foreach vdv -0.5 -0.3 -0.2 -0.1 0.1 0.2 0.3 0.5
  foreach cc 2
    let c = $cc
    let b0v = (c - 2 * floor(c / 2)) * 1.8
    let b1v = (floor(c / 2) - 2 * floor(c / 4)) * 1.8
    let b2v = floor(c / 4) * 1.8
    let vcpv = 0.9 + $vdv / 2
    let vcnv = 0.9 - $vdv / 2
    alter vb0 dc = $&b0v
    alter vb1 dc = $&b1v
    alter vb2 dc = $&b2v
    alter vcp dc = $&vcpv
    alter vcn dc = $&vcnv
    tran 14p 40n
    meas tran tper trig v(s1p) val=0.9 rise=1 td=12n targ v(s1p) val=0.9 rise=5 td=12n
    meas tran idd avg i(vdd) from=12n to=40n
    meas tran irep avg i(virep) from=12n to=40n
    let f_mhz = 4 / tper / 1e6
    let idd_ma = -idd * 1e3
    let irep_ua = irep * 1e6
    echo tune code = $cc vd = $vdv f_mhz = $&f_mhz irep_ua = $&irep_ua idd_ma = $&idd_ma
  end
end

* step 4: 100 ns at band 2, Vd = 0, 25 ps steps (50 a cycle at 800 MHz), from the DC point:
* start-up, swing and CM of S1P, edges, S1P to S3P spacing, supply current; the run time of
* this transient is the difference of the two cumulative 'Transient analysis time' lines
alter vb0 dc = 0
alter vb1 dc = 1.8
alter vb2 dc = 0
alter vcp dc = 0.9
alter vcn dc = 0.9
rusage trantime
tran 25p 100n
rusage trantime
meas tran tstart when v(s1p) = 1.5 rise=1
meas tran tper trig v(s1p) val=0.9 rise=1 td=45n targ v(s1p) val=0.9 rise=41 td=45n
meas tran smax max v(s1p) from=45n to=100n
meas tran smin min v(s1p) from=45n to=100n
meas tran savg avg v(s1p) from=45n to=100n
meas tran tr1 when v(s1p) = 0.36 rise=10 td=45n
meas tran tr2 when v(s1p) = 1.44 rise=10 td=45n
meas tran t1 when v(s1p) = 0.9 rise=10 td=45n
meas tran t3 when v(s3p) = 0.9 rise=1 td=$&t1
meas tran idd avg i(vdd) from=45n to=100n
meas tran irep avg i(virep) from=45n to=100n
let f_mhz = 40 / tper / 1e6
let trise_ps = (tr2 - tr1) * 1e12
let s13_deg = (t3 - t1) / (tper / 40) * 360
let p_mw = -idd * 1.8e3
let irep_ua = irep * 1e6
echo f800_mhz = $&f_mhz s1p_max_v = $&smax s1p_min_v = $&smin s1p_avg_v = $&savg
echo s1p_rise_20_80_ps = $&trise_ps s1p_to_s3p_deg = $&s13_deg
echo power_mw = $&p_mw irep_ua = $&irep_ua start_from_dc_ns = $&tstart

* step 5: start-up from EN = 0 (EN rises at 1 ns): time to the first swing, and the frequency
* in windows after it
alter @ven[pulse] = [ 0 1.8 1n 100p 100p 1 2 ]
tran 25p 100n
meas tran tfirst when v(s1p) = 1.5 rise=1
meas tran tpa trig v(s1p) val=0.9 rise=1 td=20n targ v(s1p) val=0.9 rise=9 td=20n
meas tran tpb trig v(s1p) val=0.9 rise=1 td=80n targ v(s1p) val=0.9 rise=9 td=80n
let fa = 8 / tpa / 1e6
let fb = 8 / tpb / 1e6
echo en_first_swing_ns = $&tfirst f_at_20ns_mhz = $&fa f_at_80ns_mhz = $&fb
.endc
.end
