v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -800 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -800 -280 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -800 -260 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -800 -240 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -800 -220 0 0 {name=p5 lab=NB_OA}
C {devices/ipin.sym} -800 -200 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -800 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -800 -160 0 0 {name=p8 lab=VSS}
T {Fully differential two-stage Miller op-amp, CMFB to VCM} -800 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -480 -200 0 0 {name=M3a
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -500 -200 0 0 {name=l1 lab=CMC}
C {devices/lab_pin.sym} -460 -200 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -460 -230 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -460 -170 0 0 {name=l4 lab=AP}
T {units, not nf: exact 1:2} -430 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -320 -200 0 0 {name=M3b
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l5 lab=CMC}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -300 -170 0 0 {name=l8 lab=AP}
T {same load unit} -270 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -200 0 0 {name=M3c
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l9 lab=CMC}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -140 -230 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -140 -170 0 0 {name=l12 lab=AP}
T {same load unit} -110 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3d
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=CMC}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l16 lab=AP}
T {same load unit} 50 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M4a
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 lab=CMC}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l20 lab=AN}
T {matches M3} 850 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=M4b
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l21 lab=CMC}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l24 lab=AN}
T {same load unit} 1010 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 0 {name=M4c
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l25 lab=CMC}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1140 -230 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l28 lab=AN}
T {same load unit} 1170 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -200 0 0 {name=M4d
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l29 lab=CMC}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l32 lab=AN}
T {same load unit} 1330 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l33 lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l35 lab=AP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l36 lab=TAIL}
T {wide: low Vgs, tail headroom} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2
L=0.5
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 0 0 0 {name=l37 lab=INN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l39 lab=AN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l40 lab=TAIL}
T {matches M1} 850 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=M15
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -820 0 0 0 {name=l41 lab=VCM}
C {devices/lab_pin.sym} -780 0 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -780 -30 0 0 {name=l43 lab=AP}
C {devices/lab_pin.sym} -780 30 0 0 {name=l44 lab=TAIL}
T {keep-alive: start-up, 7% of tail} -750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M16
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l45 lab=VCM}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l47 lab=AN}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l48 lab=TAIL}
T {matches M15} 1650 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=M5a
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 200 0 0 {name=l49 lab=NB_OA}
C {devices/lab_pin.sym} 180 200 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 180 170 0 0 {name=l51 lab=TAIL}
C {devices/lab_pin.sym} 180 230 0 0 {name=l52 lab=VSS}
T {4 ref units: 40 uA tail} 210 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M5b
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 200 0 0 {name=l53 lab=NB_OA}
C {devices/lab_pin.sym} 340 200 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 340 170 0 0 {name=l55 lab=TAIL}
C {devices/lab_pin.sym} 340 230 0 0 {name=l56 lab=VSS}
T {same tail unit} 370 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M5c
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 200 0 0 {name=l57 lab=NB_OA}
C {devices/lab_pin.sym} 500 200 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 500 170 0 0 {name=l59 lab=TAIL}
C {devices/lab_pin.sym} 500 230 0 0 {name=l60 lab=VSS}
T {same tail unit} 530 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=M5d
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 200 0 0 {name=l61 lab=NB_OA}
C {devices/lab_pin.sym} 660 200 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 660 170 0 0 {name=l63 lab=TAIL}
C {devices/lab_pin.sym} 660 230 0 0 {name=l64 lab=VSS}
T {same tail unit} 690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M6
L=0.35
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l65 lab=AP}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l68 lab=OUTP}
T {gm for p2 above GBW} 1650 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M7
L=0.35
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l69 lab=AN}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l72 lab=OUTN}
T {matches M6} 2450 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M8
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l73 lab=NB_OA}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l76 lab=VSS}
T {k=8: 80 uA sink} 1650 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M9
L=1
W=16
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l77 lab=NB_OA}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l80 lab=VSS}
T {matches M8} 2450 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -450 0 0 {name=RZ1
W=0.69
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -480 0 0 {name=l81 lab=AP}
C {devices/lab_pin.sym} 1200 -420 0 0 {name=l82 lab=ZP}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l83 lab=VSS}
T {LHP zero near p2} 1230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -450 0 0 {name=RZ2
W=0.69
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 -480 0 0 {name=l84 lab=AN}
C {devices/lab_pin.sym} 2000 -420 0 0 {name=l85 lab=ZN}
C {devices/lab_pin.sym} 1980 -450 0 0 {name=l86 lab=VSS}
T {matches RZ1} 2030 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -600 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -630 0 0 {name=l87 lab=ZP}
C {devices/lab_pin.sym} 1200 -570 0 0 {name=l88 lab=OUTP}
T {Miller: sets GBW} 1230 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -600 0 0 {name=CC2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l89 lab=ZN}
C {devices/lab_pin.sym} 2000 -570 0 0 {name=l90 lab=OUTN}
T {matches CC1} 2030 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 -450 0 0 {name=RS1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 -480 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 3200 -420 0 0 {name=l92 lab=CMS}
C {devices/lab_pin.sym} 3180 -450 0 0 {name=l93 lab=VSS}
T {CM sense, light load} 3230 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 -450 0 0 {name=RS2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4000 -480 0 0 {name=l94 lab=OUTN}
C {devices/lab_pin.sym} 4000 -420 0 0 {name=l95 lab=CMS}
C {devices/lab_pin.sym} 3980 -450 0 0 {name=l96 lab=VSS}
T {matches RS1} 4030 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -650 0 0 {name=RS3
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 -680 0 0 {name=l97 lab=CMS}
C {devices/lab_pin.sym} 3600 -620 0 0 {name=l98 lab=VCM}
C {devices/lab_pin.sym} 3580 -650 0 0 {name=l99 lab=VSS}
T {CM gain 1/2: PM} 3630 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -200 0 0 {name=M13a
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 -200 0 0 {name=l100 lab=CMC}
C {devices/lab_pin.sym} 3140 -200 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 3140 -230 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 3140 -170 0 0 {name=l103 lab=CMC}
T {2 units: 1:2 to loads} 3170 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -200 0 0 {name=M13b
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -200 0 0 {name=l104 lab=CMC}
C {devices/lab_pin.sym} 3300 -200 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 3300 -230 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 3300 -170 0 0 {name=l107 lab=CMC}
T {same load unit} 3330 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -200 0 0 {name=M14a
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -200 0 0 {name=l108 lab=CMR}
C {devices/lab_pin.sym} 3940 -200 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 3940 -230 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 3940 -170 0 0 {name=l111 lab=CMR}
T {balances M13} 3970 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -200 0 0 {name=M14b
L=0.7
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4060 -200 0 0 {name=l112 lab=CMR}
C {devices/lab_pin.sym} 4100 -200 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 4100 -230 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 4100 -170 0 0 {name=l115 lab=CMR}
T {same load unit} 4130 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M10
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l116 lab=CMS}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l118 lab=CMC}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l119 lab=TCM}
T {CM error sense, tail matched} 3250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=M11
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l120 lab=VCM}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l122 lab=CMR}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l123 lab=TCM}
T {matches M10} 4050 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 200 0 0 {name=M12a
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 200 0 0 {name=l124 lab=NB_OA}
C {devices/lab_pin.sym} 3540 200 0 0 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 3540 170 0 0 {name=l126 lab=TCM}
C {devices/lab_pin.sym} 3540 230 0 0 {name=l127 lab=VSS}
T {2 ref units: 20 uA} 3570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3680 200 0 0 {name=M12b
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3660 200 0 0 {name=l128 lab=NB_OA}
C {devices/lab_pin.sym} 3700 200 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 3700 170 0 0 {name=l130 lab=TCM}
C {devices/lab_pin.sym} 3700 230 0 0 {name=l131 lab=VSS}
T {same tail unit} 3730 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 -200 0 0 {name=Cwire1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4800 -230 0 0 {name=l132 lab=OUTP}
C {devices/lab_pin.sym} 4800 -170 0 0 {name=l133 lab=VSS}
T {wire} 4830 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 5200 -200 0 0 {name=Cwire2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5200 -230 0 0 {name=l134 lab=OUTN}
C {devices/lab_pin.sym} 5200 -170 0 0 {name=l135 lab=VSS}
T {wire} 5230 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 100 0 0 {name=Cwire3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4800 70 0 0 {name=l136 lab=NB_OA}
C {devices/lab_pin.sym} 4800 130 0 0 {name=l137 lab=VSS}
T {wire} 4830 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 5200 100 0 0 {name=Cwire4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5200 70 0 0 {name=l138 lab=VCM}
C {devices/lab_pin.sym} 5200 130 0 0 {name=l139 lab=VSS}
T {wire} 5230 90 0 0 0.2 0.2 {}
