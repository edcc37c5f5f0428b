v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta-multiplier references, start-up, NB lines, VCM} -600 -1400 0 0 0.6 0.6 {}
T {Written by cells/draw/bias.py: edit that script and rerun make draw} -600 -1340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -1300 0 0 {name=p1 lab=EN}
C {devices/ipin.sym} -600 -1280 0 0 {name=p2 lab=FAST}
C {devices/opin.sym} -600 -1260 0 0 {name=p3 lab=NB_OA}
C {devices/opin.sym} -600 -1240 0 0 {name=p4 lab=NB_VI}
C {devices/opin.sym} -600 -1220 0 0 {name=p5 lab=NB_BUF}
C {devices/opin.sym} -600 -1200 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -600 -1180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -1160 0 0 {name=p8 lab=VSS}
T {enable and FAST} -200 -1060 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -940 0 0 {name=MI1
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
C {devices/lab_pin.sym} 20 -910 0 0 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 -940 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -940 0 0 {name=l4 lab=VDD}
T {EN inverter} 60 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -940 0 0 {name=MI2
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
C {devices/lab_pin.sym} 440 -970 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 400 -940 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 -910 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 -940 0 0 {name=l8 lab=VSS}
T {small, static off} 480 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -940 0 0 {name=MI3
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
C {devices/lab_pin.sym} 860 -910 0 0 {name=l9 lab=FASTB}
C {devices/lab_pin.sym} 820 -940 0 0 {name=l10 lab=FAST}
C {devices/lab_pin.sym} 860 -970 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 -940 0 0 {name=l12 lab=VDD}
T {FAST inverter} 900 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -940 0 0 {name=MI4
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
C {devices/lab_pin.sym} 1280 -970 0 0 {name=l13 lab=FASTB}
C {devices/lab_pin.sym} 1240 -940 0 0 {name=l14 lab=FAST}
C {devices/lab_pin.sym} 1280 -910 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 -940 0 0 {name=l16 lab=VSS}
T {small, static off} 1320 -1000 0 0 0.2 0.2 {}
T {main core: 10 uA, NB_OA, NB_BUF, VCM} -200 -720 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 -570 0 0 {name=l17 lab=PB}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l18 lab=PB}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l20 lab=VDD}
T {core diode; L=2 for CLM} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 0 {name=M4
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
C {devices/lab_pin.sym} 440 -570 0 0 {name=l21 lab=NBC}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 440 -630 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 440 -600 0 0 {name=l24 lab=VDD}
T {1:1 mirror; 1.2 V VSG} 480 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -600 0 0 {name=M2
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
C {devices/lab_pin.sym} 860 -630 0 0 {name=l25 lab=PB}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l26 lab=NBC}
C {devices/lab_pin.sym} 860 -570 0 0 {name=l27 lab=NS}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l28 lab=VSS}
T {K=4 vs M1} 900 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -600 0 0 {name=M1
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
C {devices/lab_pin.sym} 1280 -630 0 0 {name=l29 lab=NBC}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l30 lab=NBC}
C {devices/lab_pin.sym} 1280 -570 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l32 lab=VSS}
T {4x area of W=2 L=1: flicker} 1320 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 -600 0 0 {name=R1
W=0.69
L=17.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -570 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1680 -630 0 0 {name=l34 lab=NS}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l35 lab=VSS}
T {8.7 kohm sets 10 uA} 1740 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M5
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
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l36 lab=NB_OA}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l37 lab=PB}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l39 lab=VDD}
T {10 uA to OA line} 2160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -600 0 0 {name=M8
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
C {devices/lab_pin.sym} 2540 -630 0 0 {name=l40 lab=NB_OA}
C {devices/lab_pin.sym} 2500 -600 0 0 {name=l41 lab=NB_OA}
C {devices/lab_pin.sym} 2540 -570 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 2540 -600 0 0 {name=l43 lab=VSS}
T {line diode W=2 L=1} 2580 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -600 0 0 {name=M6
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
C {devices/lab_pin.sym} 2960 -570 0 0 {name=l44 lab=NB_BUF}
C {devices/lab_pin.sym} 2920 -600 0 0 {name=l45 lab=PB}
C {devices/lab_pin.sym} 2960 -630 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2960 -600 0 0 {name=l47 lab=VDD}
T {10 uA to BUF line} 3000 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 -410 0 0 {name=l48 lab=NB_BUF}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l49 lab=NB_BUF}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l51 lab=VSS}
T {line diode W=2 L=1} 60 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -380 0 0 {name=MP1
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
C {devices/lab_pin.sym} 440 -350 0 0 {name=l52 lab=PB}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l53 lab=EN}
C {devices/lab_pin.sym} 440 -410 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 440 -380 0 0 {name=l55 lab=VDD}
T {off: PB to VDD} 480 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -380 0 0 {name=MP2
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
C {devices/lab_pin.sym} 860 -410 0 0 {name=l56 lab=NBC}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l57 lab=ENB}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 860 -380 0 0 {name=l59 lab=VSS}
T {off: core gate low} 900 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -380 0 0 {name=MP3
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
C {devices/lab_pin.sym} 1280 -410 0 0 {name=l60 lab=NB_OA}
C {devices/lab_pin.sym} 1240 -380 0 0 {name=l61 lab=ENB}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1280 -380 0 0 {name=l63 lab=VSS}
T {off: line low} 1320 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -380 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1700 -410 0 0 {name=l64 lab=NB_BUF}
C {devices/lab_pin.sym} 1660 -380 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 1700 -350 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1700 -380 0 0 {name=l67 lab=VSS}
T {off: line low} 1740 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -380 0 0 {name=MS1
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
C {devices/lab_pin.sym} 2120 -350 0 0 {name=l68 lab=LK}
C {devices/lab_pin.sym} 2080 -380 0 0 {name=l69 lab=ENB}
C {devices/lab_pin.sym} 2120 -410 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2120 -380 0 0 {name=l71 lab=VDD}
T {off when EN=0} 2160 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -380 0 0 {name=MS2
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
C {devices/lab_pin.sym} 2540 -350 0 0 {name=l72 lab=X}
C {devices/lab_pin.sym} 2500 -380 0 0 {name=l73 lab=NBC}
C {devices/lab_pin.sym} 2540 -410 0 0 {name=l74 lab=LK}
C {devices/lab_pin.sym} 2540 -380 0 0 {name=l75 lab=VDD}
T {weak pull-up, dies at NBC} 2580 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -380 0 0 {name=MS3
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
C {devices/lab_pin.sym} 2960 -410 0 0 {name=l76 lab=X}
C {devices/lab_pin.sym} 2920 -380 0 0 {name=l77 lab=NBC}
C {devices/lab_pin.sym} 2960 -350 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2960 -380 0 0 {name=l79 lab=VSS}
T {senses core on} 3000 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MS4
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
C {devices/lab_pin.sym} 20 -190 0 0 {name=l80 lab=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l81 lab=ENB}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l83 lab=VSS}
T {X low when off} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -160 0 0 {name=MS5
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
C {devices/lab_pin.sym} 440 -190 0 0 {name=l84 lab=PB}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l85 lab=X}
C {devices/lab_pin.sym} 440 -130 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l87 lab=VSS}
T {kick: limits to tens uA} 480 -220 0 0 0.2 0.2 {}
T {ring core: NB_VI, temperature coefficient set by the resistor mix} -200 60 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 180 0 0 {name=MR3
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
C {devices/lab_pin.sym} 20 210 0 0 {name=l88 lab=PBR}
C {devices/lab_pin.sym} -20 180 0 0 {name=l89 lab=PBR}
C {devices/lab_pin.sym} 20 150 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 20 180 0 0 {name=l91 lab=VDD}
T {as M3} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 180 0 0 {name=MR4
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
C {devices/lab_pin.sym} 440 210 0 0 {name=l92 lab=NBR}
C {devices/lab_pin.sym} 400 180 0 0 {name=l93 lab=PBR}
C {devices/lab_pin.sym} 440 150 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 440 180 0 0 {name=l95 lab=VDD}
T {as M4} 480 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 180 0 0 {name=MR2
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
C {devices/lab_pin.sym} 860 150 0 0 {name=l96 lab=PBR}
C {devices/lab_pin.sym} 820 180 0 0 {name=l97 lab=NBR}
C {devices/lab_pin.sym} 860 210 0 0 {name=l98 lab=NSR}
C {devices/lab_pin.sym} 860 180 0 0 {name=l99 lab=VSS}
T {as M2} 900 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 180 0 0 {name=MR1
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
C {devices/lab_pin.sym} 1280 150 0 0 {name=l100 lab=NBR}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l101 lab=NBR}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l103 lab=VSS}
T {as M1} 1320 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1680 180 0 0 {name=RR1
W=1
L=40.5
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 210 0 0 {name=l104 lab=NSR1}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l105 lab=NSR}
C {devices/lab_pin.sym} 1660 180 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_iso_pw.sym} 2100 180 0 0 {name=RR2
W=2.65
L=1.9
model=res_iso_pw
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 210 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2100 150 0 0 {name=l108 lab=NSR1}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 180 0 0 {name=MR7
L=2
W=32
nf=8
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 210 0 0 {name=l110 lab=NVR}
C {devices/lab_pin.sym} 2500 180 0 0 {name=l111 lab=PBR}
C {devices/lab_pin.sym} 2540 150 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 2540 180 0 0 {name=l113 lab=VDD}
T {6x: 60 uA charges the line in FAST} 2580 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 180 0 0 {name=MR10
L=1
W=2
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 150 0 0 {name=l114 lab=NVR}
C {devices/lab_pin.sym} 2920 180 0 0 {name=l115 lab=NVR}
C {devices/lab_pin.sym} 2960 210 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 2960 180 0 0 {name=l117 lab=VSS}
T {line diode, the vco's unit} 3000 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RF
W=0.35
L=196
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 430 0 0 {name=l118 lab=NB_VI}
C {devices/lab_pin.sym} 0 370 0 0 {name=l119 lab=NVR}
C {devices/lab_pin.sym} -20 400 0 0 {name=l120 lab=VSS}
T {filter with the line's gates} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=MT1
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
C {devices/lab_pin.sym} 440 370 0 0 {name=l121 lab=NVR}
C {devices/lab_pin.sym} 400 400 0 0 {name=l122 lab=FAST}
C {devices/lab_pin.sym} 440 430 0 0 {name=l123 lab=NB_VI}
C {devices/lab_pin.sym} 440 400 0 0 {name=l124 lab=VSS}
T {bypass, FAST=1} 480 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=MT2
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
C {devices/lab_pin.sym} 860 430 0 0 {name=l125 lab=NB_VI}
C {devices/lab_pin.sym} 820 400 0 0 {name=l126 lab=FASTB}
C {devices/lab_pin.sym} 860 370 0 0 {name=l127 lab=NVR}
C {devices/lab_pin.sym} 860 400 0 0 {name=l128 lab=VDD}
T {TG partner} 900 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=MRP1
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
C {devices/lab_pin.sym} 1280 430 0 0 {name=l129 lab=PBR}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l130 lab=EN}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l132 lab=VDD}
T {off: PBR to VDD} 1320 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=MRP2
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
C {devices/lab_pin.sym} 1700 370 0 0 {name=l133 lab=NBR}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l134 lab=ENB}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l136 lab=VSS}
T {off: core gate low} 1740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MP5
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
C {devices/lab_pin.sym} 2120 370 0 0 {name=l137 lab=NB_VI}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l138 lab=ENB}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l140 lab=VSS}
T {off: line low} 2160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 400 0 0 {name=MRP3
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
C {devices/lab_pin.sym} 2540 370 0 0 {name=l141 lab=NVR}
C {devices/lab_pin.sym} 2500 400 0 0 {name=l142 lab=ENB}
C {devices/lab_pin.sym} 2540 430 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2540 400 0 0 {name=l144 lab=VSS}
T {off: line low} 2580 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 400 0 0 {name=MRS1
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
C {devices/lab_pin.sym} 2960 430 0 0 {name=l145 lab=LKR}
C {devices/lab_pin.sym} 2920 400 0 0 {name=l146 lab=ENB}
C {devices/lab_pin.sym} 2960 370 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2960 400 0 0 {name=l148 lab=VDD}
T {start-up, as MS1-MS5} 3000 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=MRS2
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
C {devices/lab_pin.sym} 20 650 0 0 {name=l149 lab=XR}
C {devices/lab_pin.sym} -20 620 0 0 {name=l150 lab=NBR}
C {devices/lab_pin.sym} 20 590 0 0 {name=l151 lab=LKR}
C {devices/lab_pin.sym} 20 620 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 620 0 0 {name=MRS3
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
C {devices/lab_pin.sym} 440 590 0 0 {name=l153 lab=XR}
C {devices/lab_pin.sym} 400 620 0 0 {name=l154 lab=NBR}
C {devices/lab_pin.sym} 440 650 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 440 620 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=MRS4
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
C {devices/lab_pin.sym} 860 590 0 0 {name=l157 lab=XR}
C {devices/lab_pin.sym} 820 620 0 0 {name=l158 lab=ENB}
C {devices/lab_pin.sym} 860 650 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 860 620 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 620 0 0 {name=MRS5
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
C {devices/lab_pin.sym} 1280 590 0 0 {name=l161 lab=PBR}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l162 lab=XR}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l164 lab=VSS}
T {VCM = VDD/2} -200 840 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MV1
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
C {devices/lab_pin.sym} 20 990 0 0 {name=l165 lab=VT}
C {devices/lab_pin.sym} -20 960 0 0 {name=l166 lab=ENB}
C {devices/lab_pin.sym} 20 930 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 20 960 0 0 {name=l168 lab=VDD}
T {switch, Ron near MV2} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 960 0 0 {name=RV1
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 990 0 0 {name=l169 lab=VCM}
C {devices/lab_pin.sym} 420 930 0 0 {name=l170 lab=VT}
C {devices/lab_pin.sym} 400 960 0 0 {name=l171 lab=VSS}
T {about 9 uA total} 480 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 960 0 0 {name=RV2
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 990 0 0 {name=l172 lab=VB}
C {devices/lab_pin.sym} 840 930 0 0 {name=l173 lab=VCM}
C {devices/lab_pin.sym} 820 960 0 0 {name=l174 lab=VSS}
T {matched to RV1} 900 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=MV2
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
C {devices/lab_pin.sym} 1280 930 0 0 {name=l175 lab=VB}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l176 lab=EN}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l178 lab=VSS}
T {switch, Ron near MV1} 1320 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 960 0 0 {name=MV3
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
C {devices/lab_pin.sym} 1700 930 0 0 {name=l179 lab=VCM}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l180 lab=ENB}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l182 lab=VSS}
T {off: VCM low} 1740 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MC2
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
C {devices/lab_pin.sym} 2120 930 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l184 lab=VCM}
C {devices/lab_pin.sym} 2120 990 0 0 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l186 lab=VSS}
T {MOS cap 0.5 pF, kickback} 2160 900 0 0 0.2 0.2 {}
T {wire} -200 1180 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1300 0 0 {name=Cwire1
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l187 lab=NB_OA}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l188 lab=VSS}
T {wire} 60 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1300 0 0 {name=Cwire2
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l189 lab=NB_BUF}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l190 lab=VSS}
T {wire} 480 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1300 0 0 {name=Cwire3
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1270 0 0 {name=l191 lab=NB_VI}
C {devices/lab_pin.sym} 840 1330 0 0 {name=l192 lab=VSS}
T {wire} 900 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1300 0 0 {name=Cwire4
m=1
value=50f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 1270 0 0 {name=l193 lab=VCM}
C {devices/lab_pin.sym} 1260 1330 0 0 {name=l194 lab=VSS}
T {wire} 1320 1240 0 0 0.2 0.2 {}
