v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div: 2/3 prescaler and 3/4 counter, N = 2 P + S (6, 7, 8)} -600 -1400 0 0 0.6 0.6 {}
T {Written by cells/draw/div.py: edit that script and rerun make draw} -600 -1340 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -1300 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -1280 0 0 {name=p2 lab=R6}
C {devices/ipin.sym} -600 -1260 0 0 {name=p3 lab=R7}
C {devices/ipin.sym} -600 -1240 0 0 {name=p4 lab=R8}
C {devices/ipin.sym} -600 -1220 0 0 {name=p5 lab=RSTN}
C {devices/opin.sym} -600 -1200 0 0 {name=p6 lab=FB}
C {devices/iopin.sym} -600 -1180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -1160 0 0 {name=p8 lab=VSS}
T {2/3 prescaler at the clock rate: D1 = not(Q1 + Q2 MC), D2 = Q1} -200 -1060 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -940 0 0 {name=M1u00
L=0.15
W=3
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
C {devices/lab_pin.sym} 20 -910 0 0 {name=l1 lab=u10}
C {devices/lab_pin.sym} -20 -940 0 0 {name=l2 lab=QB1}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -940 0 0 {name=l4 lab=VDD}
T {X1 = (Q1 + Q2)(Q1 + MC)} 60 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -940 0 0 {name=M1u01
L=0.15
W=3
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
C {devices/lab_pin.sym} 440 -910 0 0 {name=l5 lab=u10}
C {devices/lab_pin.sym} 400 -940 0 0 {name=l6 lab=QB2}
C {devices/lab_pin.sym} 440 -970 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 -940 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -940 0 0 {name=M1u10
L=0.15
W=3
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
C {devices/lab_pin.sym} 860 -910 0 0 {name=l9 lab=u11}
C {devices/lab_pin.sym} 820 -940 0 0 {name=l10 lab=QB1}
C {devices/lab_pin.sym} 860 -970 0 0 {name=l11 lab=u10}
C {devices/lab_pin.sym} 860 -940 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -940 0 0 {name=M1u11
L=0.15
W=3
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
C {devices/lab_pin.sym} 1280 -910 0 0 {name=l13 lab=u11}
C {devices/lab_pin.sym} 1240 -940 0 0 {name=l14 lab=MCB}
C {devices/lab_pin.sym} 1280 -970 0 0 {name=l15 lab=u10}
C {devices/lab_pin.sym} 1280 -940 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -940 0 0 {name=M1c1
L=0.15
W=3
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
C {devices/lab_pin.sym} 1700 -910 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 1660 -940 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 1700 -970 0 0 {name=l19 lab=u11}
C {devices/lab_pin.sym} 1700 -940 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -940 0 0 {name=M1d00
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 2080 -940 0 0 {name=l22 lab=QB1}
C {devices/lab_pin.sym} 2120 -910 0 0 {name=l23 lab=d10}
C {devices/lab_pin.sym} 2120 -940 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -940 0 0 {name=M1d10
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 2540 -970 0 0 {name=l25 lab=d10}
C {devices/lab_pin.sym} 2500 -940 0 0 {name=l26 lab=QB2}
C {devices/lab_pin.sym} 2540 -910 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2540 -940 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -940 0 0 {name=M1d11
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 2960 -970 0 0 {name=l29 lab=d10}
C {devices/lab_pin.sym} 2920 -940 0 0 {name=l30 lab=MCB}
C {devices/lab_pin.sym} 2960 -910 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2960 -940 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -720 0 0 {name=M1c2
L=0.15
W=3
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
C {devices/lab_pin.sym} 20 -690 0 0 {name=l33 lab=Y1}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -720 0 0 {name=M1e1
L=0.15
W=3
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
C {devices/lab_pin.sym} 440 -750 0 0 {name=l37 lab=Y1}
C {devices/lab_pin.sym} 400 -720 0 0 {name=l38 lab=X1}
C {devices/lab_pin.sym} 440 -690 0 0 {name=l39 lab=e1}
C {devices/lab_pin.sym} 440 -720 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -720 0 0 {name=M1e2
L=0.15
W=3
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
C {devices/lab_pin.sym} 860 -750 0 0 {name=l41 lab=e1}
C {devices/lab_pin.sym} 820 -720 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 860 -690 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 860 -720 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -720 0 0 {name=M1o1
L=0.15
W=3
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
C {devices/lab_pin.sym} 1280 -690 0 0 {name=l45 lab=QB1}
C {devices/lab_pin.sym} 1240 -720 0 0 {name=l46 lab=Y1}
C {devices/lab_pin.sym} 1280 -750 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1280 -720 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -720 0 0 {name=M1r1
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1700 -690 0 0 {name=l49 lab=QB1}
C {devices/lab_pin.sym} 1660 -720 0 0 {name=l50 lab=RSTN}
C {devices/lab_pin.sym} 1700 -750 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1700 -720 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -720 0 0 {name=M1o2
L=0.15
W=3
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
C {devices/lab_pin.sym} 2120 -750 0 0 {name=l53 lab=QB1}
C {devices/lab_pin.sym} 2080 -720 0 0 {name=l54 lab=CK}
C {devices/lab_pin.sym} 2120 -690 0 0 {name=l55 lab=o1}
C {devices/lab_pin.sym} 2120 -720 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -720 0 0 {name=M1o3
L=0.15
W=3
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
C {devices/lab_pin.sym} 2540 -750 0 0 {name=l57 lab=o1}
C {devices/lab_pin.sym} 2500 -720 0 0 {name=l58 lab=Y1}
C {devices/lab_pin.sym} 2540 -690 0 0 {name=l59 lab=r1}
C {devices/lab_pin.sym} 2540 -720 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -720 0 0 {name=M1r2
L=0.15
W=3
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
C {devices/lab_pin.sym} 2960 -750 0 0 {name=l61 lab=r1}
C {devices/lab_pin.sym} 2920 -720 0 0 {name=l62 lab=RSTN}
C {devices/lab_pin.sym} 2960 -690 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2960 -720 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1i1
L=0.15
W=3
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
C {devices/lab_pin.sym} 20 -470 0 0 {name=l65 lab=Q1}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l66 lab=QB1}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -500 0 0 {name=M1i2
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 440 -530 0 0 {name=l69 lab=Q1}
C {devices/lab_pin.sym} 400 -500 0 0 {name=l70 lab=QB1}
C {devices/lab_pin.sym} 440 -470 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 -500 0 0 {name=M2u00
L=0.15
W=3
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
C {devices/lab_pin.sym} 860 -470 0 0 {name=l73 lab=u20}
C {devices/lab_pin.sym} 820 -500 0 0 {name=l74 lab=Q1}
C {devices/lab_pin.sym} 860 -530 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 860 -500 0 0 {name=l76 lab=VDD}
T {D2 = Q1} 900 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -500 0 0 {name=M2c1
L=0.15
W=3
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
C {devices/lab_pin.sym} 1280 -470 0 0 {name=l77 lab=X2}
C {devices/lab_pin.sym} 1240 -500 0 0 {name=l78 lab=CK}
C {devices/lab_pin.sym} 1280 -530 0 0 {name=l79 lab=u20}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=M2d00
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l81 lab=X2}
C {devices/lab_pin.sym} 1660 -500 0 0 {name=l82 lab=Q1}
C {devices/lab_pin.sym} 1700 -470 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=M2c2
L=0.15
W=3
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
C {devices/lab_pin.sym} 2120 -470 0 0 {name=l85 lab=Y2}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l86 lab=CK}
C {devices/lab_pin.sym} 2120 -530 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2120 -500 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -500 0 0 {name=M2e1
L=0.15
W=3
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
C {devices/lab_pin.sym} 2540 -530 0 0 {name=l89 lab=Y2}
C {devices/lab_pin.sym} 2500 -500 0 0 {name=l90 lab=X2}
C {devices/lab_pin.sym} 2540 -470 0 0 {name=l91 lab=e2}
C {devices/lab_pin.sym} 2540 -500 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -500 0 0 {name=M2e2
L=0.15
W=3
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
C {devices/lab_pin.sym} 2960 -530 0 0 {name=l93 lab=e2}
C {devices/lab_pin.sym} 2920 -500 0 0 {name=l94 lab=CK}
C {devices/lab_pin.sym} 2960 -470 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2960 -500 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=M2o1
L=0.15
W=3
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
C {devices/lab_pin.sym} 20 -250 0 0 {name=l97 lab=QB2}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l98 lab=Y2}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -280 0 0 {name=M2r1
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 440 -250 0 0 {name=l101 lab=QB2}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l102 lab=RSTN}
C {devices/lab_pin.sym} 440 -310 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 -280 0 0 {name=M2o2
L=0.15
W=3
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
C {devices/lab_pin.sym} 860 -310 0 0 {name=l105 lab=QB2}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l106 lab=CK}
C {devices/lab_pin.sym} 860 -250 0 0 {name=l107 lab=o2}
C {devices/lab_pin.sym} 860 -280 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -280 0 0 {name=M2o3
L=0.15
W=3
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
C {devices/lab_pin.sym} 1280 -310 0 0 {name=l109 lab=o2}
C {devices/lab_pin.sym} 1240 -280 0 0 {name=l110 lab=Y2}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l111 lab=r2}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -280 0 0 {name=M2r2
L=0.15
W=3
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
C {devices/lab_pin.sym} 1700 -310 0 0 {name=l113 lab=r2}
C {devices/lab_pin.sym} 1660 -280 0 0 {name=l114 lab=RSTN}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1700 -280 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -280 0 0 {name=M2i1
L=0.15
W=3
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
C {devices/lab_pin.sym} 2120 -250 0 0 {name=l117 lab=Q2}
C {devices/lab_pin.sym} 2080 -280 0 0 {name=l118 lab=QB2}
C {devices/lab_pin.sym} 2120 -310 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2120 -280 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -280 0 0 {name=M2i2
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 2540 -310 0 0 {name=l121 lab=Q2}
C {devices/lab_pin.sym} 2500 -280 0 0 {name=l122 lab=QB2}
C {devices/lab_pin.sym} 2540 -250 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2540 -280 0 0 {name=l124 lab=VSS}
T {3/4 program counter on Q1: Da = not(Pb + Pa K3), Db = Pa} -200 -60 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MAu00
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 90 0 0 {name=l125 lab=uA0}
C {devices/lab_pin.sym} -20 60 0 0 {name=l126 lab=QBB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 0 {name=l128 lab=VDD}
T {XA = (Pb + Pa)(Pb + K3)} 60 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 60 0 0 {name=MAu01
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 440 90 0 0 {name=l129 lab=uA0}
C {devices/lab_pin.sym} 400 60 0 0 {name=l130 lab=QBA}
C {devices/lab_pin.sym} 440 30 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 440 60 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 60 0 0 {name=MAu10
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 860 90 0 0 {name=l133 lab=uA1}
C {devices/lab_pin.sym} 820 60 0 0 {name=l134 lab=QBB}
C {devices/lab_pin.sym} 860 30 0 0 {name=l135 lab=uA0}
C {devices/lab_pin.sym} 860 60 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 60 0 0 {name=MAu11
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1280 90 0 0 {name=l137 lab=uA1}
C {devices/lab_pin.sym} 1240 60 0 0 {name=l138 lab=K3B}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l139 lab=uA0}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 60 0 0 {name=MAc1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1700 90 0 0 {name=l141 lab=XA}
C {devices/lab_pin.sym} 1660 60 0 0 {name=l142 lab=Q1}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l143 lab=uA1}
C {devices/lab_pin.sym} 1700 60 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 60 0 0 {name=MAd00
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2120 30 0 0 {name=l145 lab=XA}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l146 lab=QBB}
C {devices/lab_pin.sym} 2120 90 0 0 {name=l147 lab=dA0}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 60 0 0 {name=MAd10
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2540 30 0 0 {name=l149 lab=dA0}
C {devices/lab_pin.sym} 2500 60 0 0 {name=l150 lab=QBA}
C {devices/lab_pin.sym} 2540 90 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2540 60 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 60 0 0 {name=MAd11
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2960 30 0 0 {name=l153 lab=dA0}
C {devices/lab_pin.sym} 2920 60 0 0 {name=l154 lab=K3B}
C {devices/lab_pin.sym} 2960 90 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2960 60 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MAc2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 310 0 0 {name=l157 lab=YA}
C {devices/lab_pin.sym} -20 280 0 0 {name=l158 lab=Q1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 20 280 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=MAe1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 440 250 0 0 {name=l161 lab=YA}
C {devices/lab_pin.sym} 400 280 0 0 {name=l162 lab=XA}
C {devices/lab_pin.sym} 440 310 0 0 {name=l163 lab=eA}
C {devices/lab_pin.sym} 440 280 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=MAe2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 860 250 0 0 {name=l165 lab=eA}
C {devices/lab_pin.sym} 820 280 0 0 {name=l166 lab=Q1}
C {devices/lab_pin.sym} 860 310 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 860 280 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 280 0 0 {name=MAo1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1280 310 0 0 {name=l169 lab=QBA}
C {devices/lab_pin.sym} 1240 280 0 0 {name=l170 lab=YA}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 280 0 0 {name=MAr1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1700 310 0 0 {name=l173 lab=QBA}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l174 lab=RSTN}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 280 0 0 {name=MAo2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2120 250 0 0 {name=l177 lab=QBA}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l178 lab=Q1}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l179 lab=oA}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 280 0 0 {name=MAo3
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2540 250 0 0 {name=l181 lab=oA}
C {devices/lab_pin.sym} 2500 280 0 0 {name=l182 lab=YA}
C {devices/lab_pin.sym} 2540 310 0 0 {name=l183 lab=rA}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 280 0 0 {name=MAr2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2960 250 0 0 {name=l185 lab=rA}
C {devices/lab_pin.sym} 2920 280 0 0 {name=l186 lab=RSTN}
C {devices/lab_pin.sym} 2960 310 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2960 280 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MAi1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 530 0 0 {name=l189 lab=QA}
C {devices/lab_pin.sym} -20 500 0 0 {name=l190 lab=QBA}
C {devices/lab_pin.sym} 20 470 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 20 500 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 500 0 0 {name=MAi2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 470 0 0 {name=l193 lab=QA}
C {devices/lab_pin.sym} 400 500 0 0 {name=l194 lab=QBA}
C {devices/lab_pin.sym} 440 530 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 440 500 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 500 0 0 {name=MBu00
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 860 530 0 0 {name=l197 lab=uB0}
C {devices/lab_pin.sym} 820 500 0 0 {name=l198 lab=QA}
C {devices/lab_pin.sym} 860 470 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 860 500 0 0 {name=l200 lab=VDD}
T {Db = Pa} 900 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 500 0 0 {name=MBc1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1280 530 0 0 {name=l201 lab=XB}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l202 lab=Q1}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l203 lab=uB0}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 500 0 0 {name=MBd00
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1700 470 0 0 {name=l205 lab=XB}
C {devices/lab_pin.sym} 1660 500 0 0 {name=l206 lab=QA}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1700 500 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=MBc2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2120 530 0 0 {name=l209 lab=YB}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l210 lab=Q1}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 500 0 0 {name=MBe1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2540 470 0 0 {name=l213 lab=YB}
C {devices/lab_pin.sym} 2500 500 0 0 {name=l214 lab=XB}
C {devices/lab_pin.sym} 2540 530 0 0 {name=l215 lab=eB}
C {devices/lab_pin.sym} 2540 500 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 500 0 0 {name=MBe2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2960 470 0 0 {name=l217 lab=eB}
C {devices/lab_pin.sym} 2920 500 0 0 {name=l218 lab=Q1}
C {devices/lab_pin.sym} 2960 530 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2960 500 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MBo1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 20 750 0 0 {name=l221 lab=QBB}
C {devices/lab_pin.sym} -20 720 0 0 {name=l222 lab=YB}
C {devices/lab_pin.sym} 20 690 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 20 720 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 720 0 0 {name=MBr1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 750 0 0 {name=l225 lab=QBB}
C {devices/lab_pin.sym} 400 720 0 0 {name=l226 lab=RSTN}
C {devices/lab_pin.sym} 440 690 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 440 720 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MBo2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 860 690 0 0 {name=l229 lab=QBB}
C {devices/lab_pin.sym} 820 720 0 0 {name=l230 lab=Q1}
C {devices/lab_pin.sym} 860 750 0 0 {name=l231 lab=oB}
C {devices/lab_pin.sym} 860 720 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 720 0 0 {name=MBo3
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1280 690 0 0 {name=l233 lab=oB}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l234 lab=YB}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l235 lab=rB}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 720 0 0 {name=MBr2
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1700 690 0 0 {name=l237 lab=rB}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l238 lab=RSTN}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1700 720 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 720 0 0 {name=MBi1
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 2120 750 0 0 {name=l241 lab=QB}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l242 lab=QBB}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 720 0 0 {name=MBi2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2540 690 0 0 {name=l245 lab=QB}
C {devices/lab_pin.sym} 2500 720 0 0 {name=l246 lab=QBB}
C {devices/lab_pin.sym} 2540 750 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2540 720 0 0 {name=l248 lab=VSS}
T {ratio logic: K3 = R6 + R7 (P = 3), MC = R7 and Pa = Pb = 0 (one 3-cycle)} -200 940 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MK1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 1090 0 0 {name=l249 lab=k1}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l250 lab=R6}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 20 1060 0 0 {name=l252 lab=VDD}
T {K3B = NOR(R6, R7)} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1060 0 0 {name=MK2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 1090 0 0 {name=l253 lab=K3B}
C {devices/lab_pin.sym} 400 1060 0 0 {name=l254 lab=R7}
C {devices/lab_pin.sym} 440 1030 0 0 {name=l255 lab=k1}
C {devices/lab_pin.sym} 440 1060 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1060 0 0 {name=MK3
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
C {devices/lab_pin.sym} 860 1030 0 0 {name=l257 lab=K3B}
C {devices/lab_pin.sym} 820 1060 0 0 {name=l258 lab=R6}
C {devices/lab_pin.sym} 860 1090 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 860 1060 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1060 0 0 {name=MK4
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
C {devices/lab_pin.sym} 1280 1030 0 0 {name=l261 lab=K3B}
C {devices/lab_pin.sym} 1240 1060 0 0 {name=l262 lab=R7}
C {devices/lab_pin.sym} 1280 1090 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1280 1060 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1060 0 0 {name=MS1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1700 1090 0 0 {name=l265 lab=MCB}
C {devices/lab_pin.sym} 1660 1060 0 0 {name=l266 lab=R7}
C {devices/lab_pin.sym} 1700 1030 0 0 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 1700 1060 0 0 {name=l268 lab=VDD}
T {MCB = NAND(R7, QBA, QBB)} 1740 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1060 0 0 {name=MS2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l269 lab=MCB}
C {devices/lab_pin.sym} 2080 1060 0 0 {name=l270 lab=QBA}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 2120 1060 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1060 0 0 {name=MS3
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2540 1090 0 0 {name=l273 lab=MCB}
C {devices/lab_pin.sym} 2500 1060 0 0 {name=l274 lab=QBB}
C {devices/lab_pin.sym} 2540 1030 0 0 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 2540 1060 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1060 0 0 {name=MS4
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2960 1030 0 0 {name=l277 lab=MCB}
C {devices/lab_pin.sym} 2920 1060 0 0 {name=l278 lab=R7}
C {devices/lab_pin.sym} 2960 1090 0 0 {name=l279 lab=s1}
C {devices/lab_pin.sym} 2960 1060 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MS5
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 20 1250 0 0 {name=l281 lab=s1}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l282 lab=QBA}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l283 lab=s2}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1280 0 0 {name=MS6
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 440 1250 0 0 {name=l285 lab=s2}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l286 lab=QBB}
C {devices/lab_pin.sym} 440 1310 0 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 440 1280 0 0 {name=l288 lab=VSS}
T {FB driver} -200 1500 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1620 0 0 {name=MF1
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 20 1650 0 0 {name=l289 lab=FB}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l290 lab=QBA}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l292 lab=VDD}
T {FB = Pa, 15 fF load} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1620 0 0 {name=MF2
L=0.15
W=0.63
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
C {devices/lab_pin.sym} 440 1590 0 0 {name=l293 lab=FB}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l294 lab=QBA}
C {devices/lab_pin.sym} 440 1650 0 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 440 1620 0 0 {name=l296 lab=VSS}
T {wire} -200 1840 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1960 0 0 {name=Cwire1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l297 lab=CK}
C {devices/lab_pin.sym} 0 1990 0 0 {name=l298 lab=VSS}
T {wire} 60 1900 0 0 0.2 0.2 {}
