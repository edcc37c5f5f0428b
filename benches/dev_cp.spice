* dev_cp: charge pump operating point, mirror headroom and parked balance, tt
* Run from the project root after make and make dev-header:  ngspice -b benches/dev_cp.spice
* For the headroom case of the review (ss, 1.71 V, -40 C) include a header from
* python3 benches/dev_header.py ss with its .temp set to -40.

.include build/dev/tt.spice
.include build/cells/bias.spice
.include build/cells/cp.spice
.include build/cells/opamp.spice
.include build/cells/lfrc.spice
.include spice/cpfilter.spice
.param irep_scale=1

* supply and the real bias cell: VCM, NB_OA and NB_VI
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nb_oa nb_vi nb_buf vcm vdd 0 bias

* IREP: a replica of the vco's IREP device, 10 NB_VI units (nfet W=2 L=1) without its cascode
xirep irep nb_vi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=10 m={10*irep_scale}

* UP and DN low, LOOPEN low: the pump parked, the filter shorted
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vloopen loopen 0 0
xcpf up upb dn dnb irep loopen vcm nb_oa vcp vcn vdd 0 cpfilter
cvcp vcp 0 200f
cvcn vcn 0 200f

.options wnflag=1
.control
set num_threads=1

* currents and mirror Vds at IREP x 1, then at IREP x 2 (the headroom row's current)
op
echo "IREP x 1"
let irep_a = @m.xirep.msky130_fd_pr__nfet_01v8[id]
let icp_a = @m.xcpf.xcp.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let isink_a = @m.xcpf.xcp.xmn1.msky130_fd_pr__nfet_01v8[id]
let alpha = icp_a/irep_a
let parked_pct = 100*(isink_a/icp_a - 1)
let vds_p1 = v(vdd) - v(xcpf.xcp.sp1)
let vds_n1 = v(xcpf.xcp.sn1)
let vsg_p0 = v(vdd) - v(irep)
let dump_mv = 1000*(v(xcpf.xcp.dump) - v(vcm))
let ocm_mv = 1000*((v(vcp)+v(vcn))/2 - v(vcm))
print irep_a icp_a alpha parked_pct vds_p1 vds_n1 vsg_p0 dump_mv ocm_mv v(vcm)

* alterparam works only after a first analysis has set the options (wnflag)
alterparam irep_scale=2
reset
op
echo "IREP x 2"
let irep_a = @m.xirep.msky130_fd_pr__nfet_01v8[id]
let icp_a = @m.xcpf.xcp.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let isink_a = @m.xcpf.xcp.xmn1.msky130_fd_pr__nfet_01v8[id]
let parked_pct = 100*(isink_a/icp_a - 1)
let vds_p1 = v(vdd) - v(xcpf.xcp.sp1)
let vds_n1 = v(xcpf.xcp.sn1)
let vsg_p0 = v(vdd) - v(irep)
let dump_mv = 1000*(v(xcpf.xcp.dump) - v(vcm))
print irep_a icp_a parked_pct vds_p1 vds_n1 vsg_p0 dump_mv
.endc
.end
