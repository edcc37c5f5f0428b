dev_bias: beta-multiplier bias cell, lines, VCM, start-up, settle, noise
* Run from the project root: ngspice -b benches/dev_bias.spice
* Three copies of the cell: A starts from a 1 us supply ramp (EN, FAST tied to VDD),
* B sees EN rise at 200 ns with FAST = 1 until 520 ns and EN fall at 4.5 us,
* C is on (EN = 1, FAST = 0) at a DC supply, for the operating point, .ac and .noise.

* models and cell
.include build/dev/tt.spice
.include build/cells/bias.spice

* consumer loads on each line (estimated); drains at 0.9 V
* NB_OA: 4 gates W=2..8 (one is the measuring consumer outside), NB_BUF: 8 gates W=4,
* NB_VI: the vco's 266 unit gates (nfet W=2 L=1, drains near 0.3 V behind cascodes; one more
* outside), VCM: 4 CMFB input gates W=4 L=0.5
.subckt loads NB_OA NB_VI NB_BUF VCM VD VS VU VSS
XOA1 VD NB_OA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XOA2 VD NB_OA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XOA3 VD NB_OA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
XBF1 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF2 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF3 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF4 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF5 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF6 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF7 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XBF8 VD NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XVI1 VU NB_VI VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=266 m=266
XCM1 VD VCM VS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XCM2 VD VCM VS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XCM3 VD VCM VS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
XCM4 VD VCM VS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1
.ends

* measuring consumers W=2 L=1, drain at 0.9 V through an ammeter each
.subckt meter NB_OA NB_VI NB_BUF VD09 VSS
VMOA doa VD09 0
VMVI dvi VD09 0
VMBF dbf VD09 0
XCOA doa NB_OA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XCVI dvi NB_VI VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XCBF dbf NB_BUF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
.ends

* bench supplies for the consumers (not counted in the cell's supply current)
VD09 vd09 0 0.9
VCMS vcms 0 0.35
VU03 vu03 0 0.3

* copy A: supply ramp 0 to 1.8 V in 1 us, EN and FAST follow VDD through 50 ohm
VDDA vdda 0 PWL(0 0 1u {vdd})
RENA vdda ena 50
RFSA vdda fsa 50
XA ena fsa oaa via bfa vcma vdda 0 bias
XLA oaa via bfa vcma vd09 vcms vu03 0 loads
XMA oaa via bfa vd09 0 meter

* copy B: EN rises at 200 ns (100 ps edge, 50 ohm), FAST = 1 until 520 ns, EN falls at 4.5 us
VDDB vddb 0 {vdd}
VENB enbs 0 PULSE(0 {vdd} 200n 100p 100p 4.3u 10u)
RENB enbs enb 50
VFSB fsbs 0 PULSE({vdd} 0 520n 100p 100p 10u 20u)
RFSB fsbs fsb 50
XB enb fsb oab vib bfb vcmb vddb 0 bias
XLB oab vib bfb vcmb vd09 vcms vu03 0 loads
XMB oab vib bfb vd09 0 meter

* copy C: on, FAST = 0, DC supply with an AC unit for .ac and .noise
VDDC vddc 0 {vdd} AC 1
VENC enc 0 {vdd}
VFSC fsc 0 0
XC enc fsc oac vic bfc vcmc vddc 0 bias
XLC oac vic bfc vcmc vd09 vcms vu03 0 loads
XMC oac vic bfc vd09 0 meter

.option method=trap
* bin by finger width (W/nf), as the kit's models are fitted; ngspice bins by total W otherwise
.option wnflag=1

.control
set num_threads=1
* step 1: operating point of copy C (on, FAST = 0)
op
let i_oa = -1e6*i(v.xmc.vmoa)
let i_vi = -1e6*i(v.xmc.vmvi)
let i_buf = -1e6*i(v.xmc.vmbf)
let i_sup = -1e6*i(vddc)
let p_bias = 1e-3*i_sup*v(vddc)
let v_cm = v(vcmc)
let v_nboa = v(oac)
let v_nbvi = v(vic)
let v_nbbuf = v(bfc)
let i_kick = @m.xc.xms5.msky130_fd_pr__nfet_01v8[id]
let i_sense = @m.xc.xms3.msky130_fd_pr__nfet_01v8[id]
let gm_vi = @m.xmc.xcvi.msky130_fd_pr__nfet_01v8[gm]
echo "i_oa_ua = $&i_oa"
echo "i_vi_ua = $&i_vi"
echo "i_buf_ua = $&i_buf"
echo "vcm = $&v_cm"
echo "nb_oa_v = $&v_nboa"
echo "nb_vi_v = $&v_nbvi"
echo "nb_buf_v = $&v_nbbuf"
echo "i_supply_ua = $&i_sup"
echo "p_bias_mw = $&p_bias"
echo "i_startup_kick = $&i_kick"
echo "i_startup_sense = $&i_sense"
echo "gm_vi_consumer = $&gm_vi"
print v(xc.nbc) v(xc.pb) v(xc.ns) v(xc.x) v(xc.nvr) v(xc.pbr) v(xc.nbr)

* step 2: NB_VI filter corner, NB_VI over its unfiltered node (FAST = 0)
ac dec 20 1k 100meg
let hf = db(v(vic)/v(xc.nvr))
meas ac f_filter when hf=-3

* step 3: line noise at NB_VI and at the unfiltered node, 1 kHz to 100 MHz
noise v(vic) vddc dec 10 1k 100meg
setplot noise1
let vn10k = onoise_spectrum[10]
let vn100k = onoise_spectrum[20]
let vn1m = onoise_spectrum[30]
let vn10m = onoise_spectrum[40]
let rin1m = 20*log10(op1.gm_vi*vn1m/(1e-6*op1.i_vi))
echo "vn_nb_vi_10k = $&vn10k"
echo "vn_nb_vi_100k = $&vn100k"
echo "vn_nb_vi_1m = $&vn1m"
echo "vn_nb_vi_10m = $&vn10m"
echo "i_noise_rel_1m_db = $&rin1m"
setplot const
noise v(xc.nvr) vddc dec 10 1k 100meg
setplot noise3
let vr10k = onoise_spectrum[10]
let vr100k = onoise_spectrum[20]
let vr1m = onoise_spectrum[30]
echo "vn_unfiltered_10k = $&vr10k"
echo "vn_unfiltered_100k = $&vr100k"
echo "vn_unfiltered_1m = $&vr1m"

* step 4: supply DC sweep of copy A (EN = FAST = VDD): no zero-current state on the way up
setplot const
dc VDDA 0 1.89 0.01
let ia_vi = -i(v.xma.vmvi)
meas dc i_vi_dc_171 find ia_vi at=1.71
meas dc i_vi_dc_189 find ia_vi at=1.89
meas dc i_vi_dc_150 find ia_vi at=1.5
meas dc vdd_half_on when ia_vi=0.9e-6 cross=1

* step 5: transient, supply ramp (A) and EN step (B)
tran 0.2n 5u
let iao = -i(v.xma.vmoa)
let iav = -i(v.xma.vmvi)
let iab = -i(v.xma.vmbf)
let ibo = -i(v.xmb.vmoa)
let ibv = -i(v.xmb.vmvi)
let ibb = -i(v.xmb.vmbf)
meas tran ramp_i_oa find iao at=3u
meas tran ramp_i_vi find iav at=3u
meas tran ramp_i_buf find iab at=3u
meas tran fin_oa find ibo at=4.4u
meas tran fin_vi find ibv at=4.4u
meas tran fin_buf find ibb at=4.4u
meas tran fin_vcm find v(vcmb) at=4.4u
let eoa = abs(ibo/fin_oa - 1)
let evi = abs(ibv/fin_vi - 1)
let ebf = abs(ibb/fin_buf - 1)
let ecm = abs(v(vcmb)/fin_vcm - 1)
meas tran t_oa when eoa=0.01 cross=last from=200n to=4.4u
meas tran t_vi when evi=0.01 cross=last from=200n to=4.4u
meas tran t_buf when ebf=0.01 cross=last from=200n to=4.4u
meas tran t_vcm when ecm=0.01 cross=last from=200n to=4.4u
let settle_oa = (t_oa - 200n)*1e9
let settle_vi = (t_vi - 200n)*1e9
let settle_buf = (t_buf - 200n)*1e9
let settle_vcm = (t_vcm - 200n)*1e9
echo "settle_oa_ns = $&settle_oa"
echo "settle_vi_ns = $&settle_vi"
echo "settle_buf_ns = $&settle_buf"
echo "settle_vcm_ns = $&settle_vcm"
* NB_VI before and after FAST falls at 520 ns, and its end value
meas tran vvi_518 find v(vib) at=518n
meas tran vvi_530 find v(vib) at=530n
meas tran vvi_1u find v(vib) at=1u
meas tran vvi_fin find v(vib) at=4.4u
meas tran ivi_518 find ibv at=518n
let step_fast_mv = (vvi_530 - vvi_518)*1000
let drift_after_mv = (vvi_fin - vvi_518)*1000
echo "nb_vi_step_at_fast_fall_mv = $&step_fast_mv"
echo "nb_vi_518n_to_end_mv = $&drift_after_mv"
* supply current on, and off before EN and after EN falls
meas tran isup_on avg i(vddb) from=4u to=4.4u
meas tran isup_off0 avg i(vddb) from=100n to=190n
meas tran isup_off1 avg i(vddb) from=4.9u to=5u
meas tran v_oa_off find v(oab) at=5u
meas tran v_vi_off find v(vib) at=5u
meas tran v_bf_off find v(bfb) at=5u
meas tran ipk_b min i(vddb) from=200n to=520n
let i_supply_on_ua = -1e6*isup_on
let i_supply_off_na = -1e9*isup_off1
let i_supply_peak_ua = -1e6*ipk_b
echo "i_supply_on_ua = $&i_supply_on_ua"
echo "i_supply_off_na = $&i_supply_off_na"
echo "i_supply_peak_ua = $&i_supply_peak_ua"

* step 6: NB_VI unit current over temperature (the ring core's mix of resistors), on copy C
setplot const
foreach tc -40 105
  set temp = $tc
  op
  let ivi = -1e6*i(v.xmc.vmvi)
  echo "i_vi_ua_at_$tc = $&ivi"
end
.endc
.end
