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
C {devices/opin.sym} -600 -1180 0 0 {name=p7 lab=FBL}
C {devices/iopin.sym} -600 -1160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -1140 0 0 {name=p9 lab=VSS}
T {2/3 prescaler at the clock rate: D1 = not(Q1 + Q2 MC), D2 = Q1} -200 -1040 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -920 0 0 {name=M1u00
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
C {devices/lab_pin.sym} 20 -890 0 0 {name=l1 lab=u10}
C {devices/lab_pin.sym} -20 -920 0 0 {name=l2 lab=QB1}
C {devices/lab_pin.sym} 20 -950 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -920 0 0 {name=l4 lab=VDD}
T {X1 = (Q1 + Q2)(Q1 + MC)} 60 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -920 0 0 {name=M1u01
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
C {devices/lab_pin.sym} 440 -890 0 0 {name=l5 lab=u10}
C {devices/lab_pin.sym} 400 -920 0 0 {name=l6 lab=QB2}
C {devices/lab_pin.sym} 440 -950 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 -920 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 -920 0 0 {name=M1u10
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
C {devices/lab_pin.sym} 860 -890 0 0 {name=l9 lab=u11}
C {devices/lab_pin.sym} 820 -920 0 0 {name=l10 lab=QB1}
C {devices/lab_pin.sym} 860 -950 0 0 {name=l11 lab=u10}
C {devices/lab_pin.sym} 860 -920 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -920 0 0 {name=M1u11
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
C {devices/lab_pin.sym} 1280 -890 0 0 {name=l13 lab=u11}
C {devices/lab_pin.sym} 1240 -920 0 0 {name=l14 lab=MCB}
C {devices/lab_pin.sym} 1280 -950 0 0 {name=l15 lab=u10}
C {devices/lab_pin.sym} 1280 -920 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -920 0 0 {name=M1c1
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
C {devices/lab_pin.sym} 1700 -890 0 0 {name=l17 lab=X1}
C {devices/lab_pin.sym} 1660 -920 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 1700 -950 0 0 {name=l19 lab=u11}
C {devices/lab_pin.sym} 1700 -920 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -920 0 0 {name=M1d00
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
C {devices/lab_pin.sym} 2120 -950 0 0 {name=l21 lab=X1}
C {devices/lab_pin.sym} 2080 -920 0 0 {name=l22 lab=QB1}
C {devices/lab_pin.sym} 2120 -890 0 0 {name=l23 lab=d10}
C {devices/lab_pin.sym} 2120 -920 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -920 0 0 {name=M1d10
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
C {devices/lab_pin.sym} 2540 -950 0 0 {name=l25 lab=d10}
C {devices/lab_pin.sym} 2500 -920 0 0 {name=l26 lab=QB2}
C {devices/lab_pin.sym} 2540 -890 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2540 -920 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -920 0 0 {name=M1d11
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
C {devices/lab_pin.sym} 2960 -950 0 0 {name=l29 lab=d10}
C {devices/lab_pin.sym} 2920 -920 0 0 {name=l30 lab=MCB}
C {devices/lab_pin.sym} 2960 -890 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2960 -920 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1c2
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
C {devices/lab_pin.sym} 20 -670 0 0 {name=l33 lab=Y1}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l34 lab=CK}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -700 0 0 {name=M1e1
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
C {devices/lab_pin.sym} 440 -730 0 0 {name=l37 lab=Y1}
C {devices/lab_pin.sym} 400 -700 0 0 {name=l38 lab=X1}
C {devices/lab_pin.sym} 440 -670 0 0 {name=l39 lab=e1}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -700 0 0 {name=M1e2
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
C {devices/lab_pin.sym} 860 -730 0 0 {name=l41 lab=e1}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l42 lab=CK}
C {devices/lab_pin.sym} 860 -670 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -700 0 0 {name=M1o1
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
C {devices/lab_pin.sym} 1280 -670 0 0 {name=l45 lab=QB1}
C {devices/lab_pin.sym} 1240 -700 0 0 {name=l46 lab=Y1}
C {devices/lab_pin.sym} 1280 -730 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -700 0 0 {name=M1r1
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
C {devices/lab_pin.sym} 1700 -670 0 0 {name=l49 lab=QB1}
C {devices/lab_pin.sym} 1660 -700 0 0 {name=l50 lab=RSTN}
C {devices/lab_pin.sym} 1700 -730 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M1o2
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
C {devices/lab_pin.sym} 2120 -730 0 0 {name=l53 lab=QB1}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l54 lab=CK}
C {devices/lab_pin.sym} 2120 -670 0 0 {name=l55 lab=o1}
C {devices/lab_pin.sym} 2120 -700 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -700 0 0 {name=M1o3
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
C {devices/lab_pin.sym} 2540 -730 0 0 {name=l57 lab=o1}
C {devices/lab_pin.sym} 2500 -700 0 0 {name=l58 lab=Y1}
C {devices/lab_pin.sym} 2540 -670 0 0 {name=l59 lab=r1}
C {devices/lab_pin.sym} 2540 -700 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -700 0 0 {name=M1r2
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
C {devices/lab_pin.sym} 2960 -730 0 0 {name=l61 lab=r1}
C {devices/lab_pin.sym} 2920 -700 0 0 {name=l62 lab=RSTN}
C {devices/lab_pin.sym} 2960 -670 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2960 -700 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M1i1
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
C {devices/lab_pin.sym} 20 -450 0 0 {name=l65 lab=Q1}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l66 lab=QB1}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 -480 0 0 {name=M1i2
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
C {devices/lab_pin.sym} 440 -510 0 0 {name=l69 lab=Q1}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l70 lab=QB1}
C {devices/lab_pin.sym} 440 -450 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 440 -480 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 -480 0 0 {name=M2u00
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
C {devices/lab_pin.sym} 860 -450 0 0 {name=l73 lab=u20}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l74 lab=Q1}
C {devices/lab_pin.sym} 860 -510 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 860 -480 0 0 {name=l76 lab=VDD}
T {D2 = Q1} 900 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -480 0 0 {name=M2c1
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
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l77 lab=X2}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l78 lab=CK}
C {devices/lab_pin.sym} 1280 -510 0 0 {name=l79 lab=u20}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -480 0 0 {name=M2d00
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
C {devices/lab_pin.sym} 1700 -510 0 0 {name=l81 lab=X2}
C {devices/lab_pin.sym} 1660 -480 0 0 {name=l82 lab=Q1}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1700 -480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -480 0 0 {name=M2c2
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
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l85 lab=Y2}
C {devices/lab_pin.sym} 2080 -480 0 0 {name=l86 lab=CK}
C {devices/lab_pin.sym} 2120 -510 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -480 0 0 {name=M2e1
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
C {devices/lab_pin.sym} 2540 -510 0 0 {name=l89 lab=Y2}
C {devices/lab_pin.sym} 2500 -480 0 0 {name=l90 lab=X2}
C {devices/lab_pin.sym} 2540 -450 0 0 {name=l91 lab=e2}
C {devices/lab_pin.sym} 2540 -480 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -480 0 0 {name=M2e2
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
C {devices/lab_pin.sym} 2960 -510 0 0 {name=l93 lab=e2}
C {devices/lab_pin.sym} 2920 -480 0 0 {name=l94 lab=CK}
C {devices/lab_pin.sym} 2960 -450 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2960 -480 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M2o1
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
C {devices/lab_pin.sym} 20 -230 0 0 {name=l97 lab=QB2}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l98 lab=Y2}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 -260 0 0 {name=M2r1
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
C {devices/lab_pin.sym} 440 -230 0 0 {name=l101 lab=QB2}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l102 lab=RSTN}
C {devices/lab_pin.sym} 440 -290 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 -260 0 0 {name=M2o2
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
C {devices/lab_pin.sym} 860 -290 0 0 {name=l105 lab=QB2}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l106 lab=CK}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l107 lab=o2}
C {devices/lab_pin.sym} 860 -260 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -260 0 0 {name=M2o3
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
C {devices/lab_pin.sym} 1280 -290 0 0 {name=l109 lab=o2}
C {devices/lab_pin.sym} 1240 -260 0 0 {name=l110 lab=Y2}
C {devices/lab_pin.sym} 1280 -230 0 0 {name=l111 lab=r2}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -260 0 0 {name=M2r2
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
C {devices/lab_pin.sym} 1700 -290 0 0 {name=l113 lab=r2}
C {devices/lab_pin.sym} 1660 -260 0 0 {name=l114 lab=RSTN}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1700 -260 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -260 0 0 {name=M2i1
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
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l117 lab=Q2}
C {devices/lab_pin.sym} 2080 -260 0 0 {name=l118 lab=QB2}
C {devices/lab_pin.sym} 2120 -290 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2120 -260 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -260 0 0 {name=M2i2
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
C {devices/lab_pin.sym} 2540 -290 0 0 {name=l121 lab=Q2}
C {devices/lab_pin.sym} 2500 -260 0 0 {name=l122 lab=QB2}
C {devices/lab_pin.sym} 2540 -230 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2540 -260 0 0 {name=l124 lab=VSS}
T {3/4 program counter on Q1: Da = not(Pb + Pa K3), Db = Pa} -200 -40 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MAu00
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
C {devices/lab_pin.sym} 20 110 0 0 {name=l125 lab=uA0}
C {devices/lab_pin.sym} -20 80 0 0 {name=l126 lab=QBB}
C {devices/lab_pin.sym} 20 50 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 20 80 0 0 {name=l128 lab=VDD}
T {XA = (Pb + Pa)(Pb + K3)} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 80 0 0 {name=MAu01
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
C {devices/lab_pin.sym} 440 110 0 0 {name=l129 lab=uA0}
C {devices/lab_pin.sym} 400 80 0 0 {name=l130 lab=QBA}
C {devices/lab_pin.sym} 440 50 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 440 80 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 80 0 0 {name=MAu10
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
C {devices/lab_pin.sym} 860 110 0 0 {name=l133 lab=uA1}
C {devices/lab_pin.sym} 820 80 0 0 {name=l134 lab=QBB}
C {devices/lab_pin.sym} 860 50 0 0 {name=l135 lab=uA0}
C {devices/lab_pin.sym} 860 80 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=MAu11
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
C {devices/lab_pin.sym} 1280 110 0 0 {name=l137 lab=uA1}
C {devices/lab_pin.sym} 1240 80 0 0 {name=l138 lab=K3B}
C {devices/lab_pin.sym} 1280 50 0 0 {name=l139 lab=uA0}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=MAc1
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
C {devices/lab_pin.sym} 1700 110 0 0 {name=l141 lab=XA}
C {devices/lab_pin.sym} 1660 80 0 0 {name=l142 lab=Q1}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l143 lab=uA1}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MAd00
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
C {devices/lab_pin.sym} 2120 50 0 0 {name=l145 lab=XA}
C {devices/lab_pin.sym} 2080 80 0 0 {name=l146 lab=QBB}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l147 lab=dA0}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 80 0 0 {name=MAd10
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
C {devices/lab_pin.sym} 2540 50 0 0 {name=l149 lab=dA0}
C {devices/lab_pin.sym} 2500 80 0 0 {name=l150 lab=QBA}
C {devices/lab_pin.sym} 2540 110 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2540 80 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 80 0 0 {name=MAd11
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
C {devices/lab_pin.sym} 2960 50 0 0 {name=l153 lab=dA0}
C {devices/lab_pin.sym} 2920 80 0 0 {name=l154 lab=K3B}
C {devices/lab_pin.sym} 2960 110 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 2960 80 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MAc2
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
C {devices/lab_pin.sym} 20 330 0 0 {name=l157 lab=YA}
C {devices/lab_pin.sym} -20 300 0 0 {name=l158 lab=Q1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MAe1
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
C {devices/lab_pin.sym} 440 270 0 0 {name=l161 lab=YA}
C {devices/lab_pin.sym} 400 300 0 0 {name=l162 lab=XA}
C {devices/lab_pin.sym} 440 330 0 0 {name=l163 lab=eA}
C {devices/lab_pin.sym} 440 300 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=MAe2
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
C {devices/lab_pin.sym} 860 270 0 0 {name=l165 lab=eA}
C {devices/lab_pin.sym} 820 300 0 0 {name=l166 lab=Q1}
C {devices/lab_pin.sym} 860 330 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=MAo1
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
C {devices/lab_pin.sym} 1280 330 0 0 {name=l169 lab=QBA}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l170 lab=YA}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=MAr1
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
C {devices/lab_pin.sym} 1700 330 0 0 {name=l173 lab=QBA}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l174 lab=RSTN}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MAo2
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
C {devices/lab_pin.sym} 2120 270 0 0 {name=l177 lab=QBA}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l178 lab=Q1}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l179 lab=oA}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=MAo3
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
C {devices/lab_pin.sym} 2540 270 0 0 {name=l181 lab=oA}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l182 lab=YA}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l183 lab=rA}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 300 0 0 {name=MAr2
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
C {devices/lab_pin.sym} 2960 270 0 0 {name=l185 lab=rA}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l186 lab=RSTN}
C {devices/lab_pin.sym} 2960 330 0 0 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MAi1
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
C {devices/lab_pin.sym} 20 550 0 0 {name=l189 lab=QA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l190 lab=QBA}
C {devices/lab_pin.sym} 20 490 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 0 {name=l192 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MAi2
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
C {devices/lab_pin.sym} 440 490 0 0 {name=l193 lab=QA}
C {devices/lab_pin.sym} 400 520 0 0 {name=l194 lab=QBA}
C {devices/lab_pin.sym} 440 550 0 0 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 440 520 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 520 0 0 {name=MBu00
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
C {devices/lab_pin.sym} 860 550 0 0 {name=l197 lab=uB0}
C {devices/lab_pin.sym} 820 520 0 0 {name=l198 lab=QA}
C {devices/lab_pin.sym} 860 490 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 860 520 0 0 {name=l200 lab=VDD}
T {Db = Pa} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MBc1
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
C {devices/lab_pin.sym} 1280 550 0 0 {name=l201 lab=XB}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l202 lab=Q1}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l203 lab=uB0}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1680 520 0 0 {name=MBd00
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
C {devices/lab_pin.sym} 1700 490 0 0 {name=l205 lab=XB}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l206 lab=QA}
C {devices/lab_pin.sym} 1700 550 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 1700 520 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 520 0 0 {name=MBc2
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
C {devices/lab_pin.sym} 2120 550 0 0 {name=l209 lab=YB}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l210 lab=Q1}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=MBe1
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
C {devices/lab_pin.sym} 2540 490 0 0 {name=l213 lab=YB}
C {devices/lab_pin.sym} 2500 520 0 0 {name=l214 lab=XB}
C {devices/lab_pin.sym} 2540 550 0 0 {name=l215 lab=eB}
C {devices/lab_pin.sym} 2540 520 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2940 520 0 0 {name=MBe2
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
C {devices/lab_pin.sym} 2960 490 0 0 {name=l217 lab=eB}
C {devices/lab_pin.sym} 2920 520 0 0 {name=l218 lab=Q1}
C {devices/lab_pin.sym} 2960 550 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 2960 520 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 740 0 0 {name=MBo1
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
C {devices/lab_pin.sym} 20 770 0 0 {name=l221 lab=QBB}
C {devices/lab_pin.sym} -20 740 0 0 {name=l222 lab=YB}
C {devices/lab_pin.sym} 20 710 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 20 740 0 0 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 740 0 0 {name=MBr1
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
C {devices/lab_pin.sym} 440 770 0 0 {name=l225 lab=QBB}
C {devices/lab_pin.sym} 400 740 0 0 {name=l226 lab=RSTN}
C {devices/lab_pin.sym} 440 710 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 440 740 0 0 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 740 0 0 {name=MBo2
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
C {devices/lab_pin.sym} 860 710 0 0 {name=l229 lab=QBB}
C {devices/lab_pin.sym} 820 740 0 0 {name=l230 lab=Q1}
C {devices/lab_pin.sym} 860 770 0 0 {name=l231 lab=oB}
C {devices/lab_pin.sym} 860 740 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 740 0 0 {name=MBo3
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
C {devices/lab_pin.sym} 1280 710 0 0 {name=l233 lab=oB}
C {devices/lab_pin.sym} 1240 740 0 0 {name=l234 lab=YB}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l235 lab=rB}
C {devices/lab_pin.sym} 1280 740 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 740 0 0 {name=MBr2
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
C {devices/lab_pin.sym} 1700 710 0 0 {name=l237 lab=rB}
C {devices/lab_pin.sym} 1660 740 0 0 {name=l238 lab=RSTN}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 1700 740 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 740 0 0 {name=MBi1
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
C {devices/lab_pin.sym} 2120 770 0 0 {name=l241 lab=QB}
C {devices/lab_pin.sym} 2080 740 0 0 {name=l242 lab=QBB}
C {devices/lab_pin.sym} 2120 710 0 0 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 2120 740 0 0 {name=l244 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2520 740 0 0 {name=MBi2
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
C {devices/lab_pin.sym} 2540 710 0 0 {name=l245 lab=QB}
C {devices/lab_pin.sym} 2500 740 0 0 {name=l246 lab=QBB}
C {devices/lab_pin.sym} 2540 770 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 2540 740 0 0 {name=l248 lab=VSS}
T {ratio logic: K3 = R6 + R7 (P = 3), MC = R7 and Pa = Pb = 0 (one 3-cycle)} -200 960 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MK1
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
C {devices/lab_pin.sym} 20 1110 0 0 {name=l249 lab=k1}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l250 lab=R6}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l252 lab=VDD}
T {K3B = NOR(R6, R7)} 60 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1080 0 0 {name=MK2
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
C {devices/lab_pin.sym} 440 1110 0 0 {name=l253 lab=K3B}
C {devices/lab_pin.sym} 400 1080 0 0 {name=l254 lab=R7}
C {devices/lab_pin.sym} 440 1050 0 0 {name=l255 lab=k1}
C {devices/lab_pin.sym} 440 1080 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1080 0 0 {name=MK3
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
C {devices/lab_pin.sym} 860 1050 0 0 {name=l257 lab=K3B}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l258 lab=R6}
C {devices/lab_pin.sym} 860 1110 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 860 1080 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1080 0 0 {name=MK4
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
C {devices/lab_pin.sym} 1280 1050 0 0 {name=l261 lab=K3B}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l262 lab=R7}
C {devices/lab_pin.sym} 1280 1110 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1280 1080 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1080 0 0 {name=MS1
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
C {devices/lab_pin.sym} 1700 1110 0 0 {name=l265 lab=MCB}
C {devices/lab_pin.sym} 1660 1080 0 0 {name=l266 lab=R7}
C {devices/lab_pin.sym} 1700 1050 0 0 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 1700 1080 0 0 {name=l268 lab=VDD}
T {MCB = NAND(R7, QBA, QBB)} 1740 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1080 0 0 {name=MS2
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
C {devices/lab_pin.sym} 2120 1110 0 0 {name=l269 lab=MCB}
C {devices/lab_pin.sym} 2080 1080 0 0 {name=l270 lab=QBA}
C {devices/lab_pin.sym} 2120 1050 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 2120 1080 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1080 0 0 {name=MS3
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
C {devices/lab_pin.sym} 2540 1110 0 0 {name=l273 lab=MCB}
C {devices/lab_pin.sym} 2500 1080 0 0 {name=l274 lab=QBB}
C {devices/lab_pin.sym} 2540 1050 0 0 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 2540 1080 0 0 {name=l276 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1080 0 0 {name=MS4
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
C {devices/lab_pin.sym} 2960 1050 0 0 {name=l277 lab=MCB}
C {devices/lab_pin.sym} 2920 1080 0 0 {name=l278 lab=R7}
C {devices/lab_pin.sym} 2960 1110 0 0 {name=l279 lab=s1}
C {devices/lab_pin.sym} 2960 1080 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MS5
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
C {devices/lab_pin.sym} 20 1270 0 0 {name=l281 lab=s1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l282 lab=QBA}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l283 lab=s2}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MS6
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
C {devices/lab_pin.sym} 440 1270 0 0 {name=l285 lab=s2}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l286 lab=QBB}
C {devices/lab_pin.sym} 440 1330 0 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l288 lab=VSS}
T {FB clock buffer: one branch to the PFD (FB), one to the logic (FBL)} -200 1520 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1640 0 0 {name=MF1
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
C {devices/lab_pin.sym} 20 1670 0 0 {name=l289 lab=FBA}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l290 lab=QBA}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 20 1640 0 0 {name=l292 lab=VDD}
T {FBA = Pa, drives the buffer alone} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1640 0 0 {name=MF2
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
C {devices/lab_pin.sym} 440 1610 0 0 {name=l293 lab=FBA}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l294 lab=QBA}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1640 0 0 {name=MF3
L=0.15
W=2.52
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
C {devices/lab_pin.sym} 860 1670 0 0 {name=l297 lab=FBB}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l298 lab=FBA}
C {devices/lab_pin.sym} 860 1610 0 0 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 860 1640 0 0 {name=l300 lab=VDD}
T {common stage, two branch gates} 900 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1640 0 0 {name=MF4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1610 0 0 {name=l301 lab=FBB}
C {devices/lab_pin.sym} 1240 1640 0 0 {name=l302 lab=FBA}
C {devices/lab_pin.sym} 1280 1670 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 1280 1640 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1640 0 0 {name=MF5
L=0.15
W=2.52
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
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l305 lab=FB}
C {devices/lab_pin.sym} 1660 1640 0 0 {name=l306 lab=FBB}
C {devices/lab_pin.sym} 1700 1610 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1700 1640 0 0 {name=l308 lab=VDD}
T {PFD branch: receiver and 10 fF, its edge apart from FBL's load} 1740 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1640 0 0 {name=MF6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1610 0 0 {name=l309 lab=FB}
C {devices/lab_pin.sym} 2080 1640 0 0 {name=l310 lab=FBB}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 2120 1640 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1640 0 0 {name=MF7
L=0.15
W=5.04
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
C {devices/lab_pin.sym} 2540 1670 0 0 {name=l313 lab=FBL}
C {devices/lab_pin.sym} 2500 1640 0 0 {name=l314 lab=FBB}
C {devices/lab_pin.sym} 2540 1610 0 0 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 2540 1640 0 0 {name=l316 lab=VDD}
T {logic branch: clock pin and up to 60 fF of route} 2580 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1640 0 0 {name=MF8
L=0.15
W=2.52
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
C {devices/lab_pin.sym} 2960 1610 0 0 {name=l317 lab=FBL}
C {devices/lab_pin.sym} 2920 1640 0 0 {name=l318 lab=FBB}
C {devices/lab_pin.sym} 2960 1670 0 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 2960 1640 0 0 {name=l320 lab=VSS}
T {wire} -200 1860 0 0 0.5 0.5 {}
C {devices/capa.sym} 0 1980 0 0 {name=Cwire1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l321 lab=CK}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l322 lab=VSS}
T {wire} 60 1920 0 0 0.2 0.2 {}
