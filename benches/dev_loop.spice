* zinjectdramclock development loop, every block behavioural

* The whole loop on the stand-ins of benches/behavioural.spice, as it was first
* closed; benches/pll.py --behavioural swaps cells back in one at a time.
* Run from the project's root: make dev-header; ngspice -b benches/dev_loop.spice
.include build/dev/tt.spice
.include benches/behavioural.spice
.include spice/cpfilter.spice
.include spice/pll_analog.spice
.include spice/pll.spice

* supplies
vdd VDD 0 1.8

* reference: 50 ohm and 100 ps edges, 1 ns behind FB at the first compare
vrefs REF_drv 0 pulse(0 1.8 1.1e-9 100p 100p 4.9n 10n)
rref REF_drv REF 50

* controls: /8, band 3, PFD enabled at 38 ns
ven EN 0 1.8
vfast FAST 0 0
vloopen LOOPEN 0 1.8
vpfden PFDEN 0 pwl(0 0 38n 0 38.1n 1.8)
vb0 B0 0 1.8
vb1 B1 0 1.8
vb2 B2 0 0
vr6 R6 0 0
vr7 R7 0 0
vr8 R8 0 1.8
vrstn RSTN 0 pwl(0 0 5n 0 5.1n 1.8)
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0
vd3 D3 0 0
voe OE 0 1.8

* the IP, outputs on 50 fF
xpll REF EN FAST LOOPEN PFDEN B0 B1 B2 R6 R7 R8 RSTN D0 D1 D2 D3 OE
+ CLK0 CLK90 CLK180 CLK270 FB PERR VDD 0 pll
c0 CLK0 0 50f
c90 CLK90 0 50f
c180 CLK180 0 50f
c270 CLK270 0 50f

.options method=trap
.control
set num_threads=1
save v(ref) v(fb) v(clk0) v(xpll.xana.vcp) v(xpll.xana.vcn)
tran 25p 1.04u 0 25p

* phase error at the last REF edge, and the output frequency
meas tran tref when v(ref)=0.9 rise=104
meas tran tfb when v(fb)=0.9 rise=104
meas tran tc1 when v(clk0)=0.9 rise=600
meas tran tc2 when v(clk0)=0.9 rise=800
let phase_err_ps = (tfb - tref) * 1e12
let freq_mhz = 200 / (tc2 - tc1) / 1e6
print phase_err_ps freq_mhz
quit
.endc
.end
