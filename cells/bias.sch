v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=FAST}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=NB_OA}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=NB_VI}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=NB_BUF}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
T {bias: beta-multiplier reference, start-up, NB lines, VCM} -400 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MI1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=ENB}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {EN inverter} 50 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MI2
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 20 -330 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {small, static off} 50 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MI3
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 -430 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 lab=FAST}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l11 lab=FASTB}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l12 lab=VDD}
T {FAST inverter} 250 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MI4
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=l13 lab=FASTB}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 lab=FAST}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l16 lab=VSS}
T {small, static off} 250 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l19 lab=PB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l20 lab=VDD}
T {core diode; L=2 for CLM} 50 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 220 30 0 0 {name=l23 lab=NBC}
C {devices/lab_pin.sym} 220 0 0 0 {name=l24 lab=VDD}
T {1:1 mirror; 1.2 V VSG} 250 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2
L=2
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
C {devices/lab_pin.sym} 20 120 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l26 lab=NBC}
C {devices/lab_pin.sym} 20 180 0 0 {name=l27 lab=NS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l28 lab=VSS}
T {K=4 vs M1} 50 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M1
L=2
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
C {devices/lab_pin.sym} 220 120 0 0 {name=l29 lab=NBC}
C {devices/lab_pin.sym} 180 150 0 0 {name=l30 lab=NBC}
C {devices/lab_pin.sym} 220 180 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 0 {name=l32 lab=VSS}
T {4x area of W=2 L=1: flicker} 250 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1
W=0.69
L=17.35
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 270 0 0 {name=l33 lab=NS}
C {devices/lab_pin.sym} 0 330 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l35 lab=VSS}
T {8.7 kohm sets 10 uA} 30 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 380 0 0 0 {name=l37 lab=PB}
C {devices/lab_pin.sym} 420 30 0 0 {name=l38 lab=NB_OA}
C {devices/lab_pin.sym} 420 0 0 0 {name=l39 lab=VDD}
T {10 uA to OA line} 450 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M8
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
C {devices/lab_pin.sym} 420 120 0 0 {name=l40 lab=NB_OA}
C {devices/lab_pin.sym} 380 150 0 0 {name=l41 lab=NB_OA}
C {devices/lab_pin.sym} 420 180 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 420 150 0 0 {name=l43 lab=VSS}
T {line diode W=2 L=1} 450 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6
L=2
W=16
nf=4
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l46 lab=NB_BUF}
C {devices/lab_pin.sym} 620 0 0 0 {name=l47 lab=VDD}
T {10 uA to BUF line} 650 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M9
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
C {devices/lab_pin.sym} 620 120 0 0 {name=l48 lab=NB_BUF}
C {devices/lab_pin.sym} 580 150 0 0 {name=l49 lab=NB_BUF}
C {devices/lab_pin.sym} 620 180 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 0 {name=l51 lab=VSS}
T {line diode W=2 L=1} 650 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7
L=2
W=32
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=PB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l54 lab=NVR}
C {devices/lab_pin.sym} 820 0 0 0 {name=l55 lab=VDD}
T {2x: 20 uA, settle and noise} 850 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M10
L=1
W=4
nf=2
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
C {devices/lab_pin.sym} 820 120 0 0 {name=l56 lab=NVR}
C {devices/lab_pin.sym} 780 150 0 0 {name=l57 lab=NVR}
C {devices/lab_pin.sym} 820 180 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 0 {name=l59 lab=VSS}
T {2x W=2 L=1, same Vgs} 850 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RF
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l60 lab=NVR}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l61 lab=NB_VI}
C {devices/lab_pin.sym} 980 0 0 0 {name=l62 lab=VSS}
T {196 kohm: 0.3 MHz with MC1} 1030 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MT1
L=0.15
W=1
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
C {devices/lab_pin.sym} 1020 120 0 0 {name=l63 lab=NVR}
C {devices/lab_pin.sym} 980 150 0 0 {name=l64 lab=FAST}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l65 lab=NB_VI}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l66 lab=VSS}
T {bypass, FAST=1} 1050 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MT2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1220 120 0 0 {name=l67 lab=NVR}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l68 lab=FASTB}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l69 lab=NB_VI}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l70 lab=VDD}
T {TG partner} 1250 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MC1
L=16
W=20
nf=5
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l72 lab=NB_VI}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l74 lab=VSS}
T {MOS cap, about 2.7 pF} 1250 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MP1
L=0.15
W=1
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l76 lab=EN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l77 lab=PB}
C {devices/lab_pin.sym} 20 500 0 0 {name=l78 lab=VDD}
T {off: PB to VDD} 50 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MP2
L=0.15
W=1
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
C {devices/lab_pin.sym} 220 470 0 0 {name=l79 lab=NBC}
C {devices/lab_pin.sym} 180 500 0 0 {name=l80 lab=ENB}
C {devices/lab_pin.sym} 220 530 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 220 500 0 0 {name=l82 lab=VSS}
T {off: core gate low} 250 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MP3
L=0.15
W=1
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
C {devices/lab_pin.sym} 420 470 0 0 {name=l83 lab=NB_OA}
C {devices/lab_pin.sym} 380 500 0 0 {name=l84 lab=ENB}
C {devices/lab_pin.sym} 420 530 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 0 {name=l86 lab=VSS}
T {off: line low} 450 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MP4
L=0.15
W=1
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
C {devices/lab_pin.sym} 620 470 0 0 {name=l87 lab=NB_BUF}
C {devices/lab_pin.sym} 580 500 0 0 {name=l88 lab=ENB}
C {devices/lab_pin.sym} 620 530 0 0 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 0 {name=l90 lab=VSS}
T {off: line low} 650 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MP5
L=0.15
W=1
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
C {devices/lab_pin.sym} 820 470 0 0 {name=l91 lab=NB_VI}
C {devices/lab_pin.sym} 780 500 0 0 {name=l92 lab=ENB}
C {devices/lab_pin.sym} 820 530 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l94 lab=VSS}
T {off: line low} 850 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MS1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 670 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l96 lab=ENB}
C {devices/lab_pin.sym} 20 730 0 0 {name=l97 lab=LK}
C {devices/lab_pin.sym} 20 700 0 0 {name=l98 lab=VDD}
T {off when EN=0} 50 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MS2
L=2
W=0.42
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 lab=LK}
C {devices/lab_pin.sym} -20 800 0 0 {name=l100 lab=NBC}
C {devices/lab_pin.sym} 20 830 0 0 {name=l101 lab=X}
C {devices/lab_pin.sym} 20 800 0 0 {name=l102 lab=VDD}
T {weak pull-up, dies at NBC} 50 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MS3
L=0.5
W=1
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
C {devices/lab_pin.sym} 220 770 0 0 {name=l103 lab=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l104 lab=NBC}
C {devices/lab_pin.sym} 220 830 0 0 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 220 800 0 0 {name=l106 lab=VSS}
T {senses core on} 250 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MS4
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 420 770 0 0 {name=l107 lab=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l108 lab=ENB}
C {devices/lab_pin.sym} 420 830 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 420 800 0 0 {name=l110 lab=VSS}
T {X low when off} 450 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MS5
L=1
W=0.42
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
C {devices/lab_pin.sym} 620 770 0 0 {name=l111 lab=PB}
C {devices/lab_pin.sym} 580 800 0 0 {name=l112 lab=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l114 lab=VSS}
T {kick: limits to tens uA} 650 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MV1
L=0.15
W=4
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
C {devices/lab_pin.sym} 1020 470 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 980 500 0 0 {name=l116 lab=ENB}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l117 lab=VT}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l118 lab=VDD}
T {switch, Ron near MV2} 1050 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=RV1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l119 lab=VT}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l120 lab=VCM}
C {devices/lab_pin.sym} 980 600 0 0 {name=l121 lab=VSS}
T {about 9 uA total} 1030 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=RV2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l122 lab=VCM}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l123 lab=VB}
C {devices/lab_pin.sym} 980 700 0 0 {name=l124 lab=VSS}
T {matched to RV1} 1030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MV2
L=0.15
W=1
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
C {devices/lab_pin.sym} 1020 770 0 0 {name=l125 lab=VB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l126 lab=EN}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l128 lab=VSS}
T {switch, Ron near MV1} 1050 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MV3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 770 0 0 {name=l129 lab=VCM}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l130 lab=ENB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l132 lab=VSS}
T {off: VCM low} 1250 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MC2
L=8
W=8
nf=2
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
C {devices/lab_pin.sym} 1220 570 0 0 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l134 lab=VCM}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l136 lab=VSS}
T {MOS cap 0.5 pF, kickback} 1250 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cwire1
m=1
value=50f
}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l137 lab=NB_OA}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l138 lab=VSS}
T {wire} 1430 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 0 0 0 {name=Cwire2
m=1
value=100f
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l139 lab=NB_BUF}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l140 lab=VSS}
T {wire} 1530 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 0 0 0 {name=Cwire3
m=1
value=50f
}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l141 lab=NB_VI}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l142 lab=VSS}
T {wire} 1630 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 0 0 0 {name=Cwire4
m=1
value=50f
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l143 lab=VCM}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l144 lab=VSS}
T {wire} 1730 -20 0 0 0.2 0.2 {}
