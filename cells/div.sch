v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div: TSPC divide by 6, 7 or 8} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=CK}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=R6}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=R7}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=R8}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=RSTN}
C {devices/opin.sym} -600 -300 0 0 {name=p6 lab=FB}
C {devices/iopin.sym} -600 -280 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=RSTN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=m0}
T {reset forces D0 = 0} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 lab=a3b}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 30 0 0 {name=l8 lab=m1}
T {mux /7 /8 term} 480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=R6}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 lab=m1}
C {devices/lab_pin.sym} 860 30 0 0 {name=l12 lab=m0}
T {mux /7 /8 term} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=a2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l16 lab=m2}
T {mux /6 /7 term} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=R8}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l19 lab=m2}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l20 lab=m0}
T {mux /6 /7 term} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=CK}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 lab=m0}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l24 lab=x0}
T {stage 1 clock} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 2500 0 0 0 {name=l25 lab=RSTN}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l27 lab=x0}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l28 lab=k1}
T {3-stack, 2x width} 2580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=M8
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
C {devices/lab_pin.sym} 2920 0 0 0 {name=l29 lab=a3b}
C {devices/lab_pin.sym} 2960 0 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2960 -30 0 0 {name=l31 lab=k1}
C {devices/lab_pin.sym} 2960 30 0 0 {name=l32 lab=k2}
T {3-stack, 2x width} 3000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l33 lab=R6}
C {devices/lab_pin.sym} 20 300 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=k1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l36 lab=k2}
T {3-stack, 2x width} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M10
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
C {devices/lab_pin.sym} 400 300 0 0 {name=l37 lab=a2}
C {devices/lab_pin.sym} 440 300 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 440 270 0 0 {name=l39 lab=k2}
C {devices/lab_pin.sym} 440 330 0 0 {name=l40 lab=VSS}
T {3-stack, 2x width} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M11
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
C {devices/lab_pin.sym} 820 300 0 0 {name=l41 lab=R8}
C {devices/lab_pin.sym} 860 300 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 860 270 0 0 {name=l43 lab=k2}
C {devices/lab_pin.sym} 860 330 0 0 {name=l44 lab=VSS}
T {3-stack, 2x width} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=M12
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
C {devices/lab_pin.sym} 1240 300 0 0 {name=l45 lab=CK}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l48 lab=y0}
T {precharge} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M13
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
C {devices/lab_pin.sym} 1660 300 0 0 {name=l49 lab=x0}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l51 lab=y0}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l52 lab=u0}
T {evaluate, beats stage 3} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M14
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
C {devices/lab_pin.sym} 2080 300 0 0 {name=l53 lab=CK}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l55 lab=u0}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l56 lab=VSS}
T {evaluate, beats stage 3} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 300 0 0 {name=M15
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
C {devices/lab_pin.sym} 2500 300 0 0 {name=l57 lab=y0}
C {devices/lab_pin.sym} 2540 300 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2540 270 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 2540 330 0 0 {name=l60 lab=a0}
T {output pull-up} 2580 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 300 0 0 {name=M16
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
C {devices/lab_pin.sym} 2920 300 0 0 {name=l61 lab=CK}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2960 270 0 0 {name=l63 lab=a0}
C {devices/lab_pin.sym} 2960 330 0 0 {name=l64 lab=v0}
T {output, 3-stack} 3000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l65 lab=y0}
C {devices/lab_pin.sym} 20 600 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l67 lab=v0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l68 lab=w0}
T {output, 3-stack} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M18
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
C {devices/lab_pin.sym} 400 600 0 0 {name=l69 lab=RSTN}
C {devices/lab_pin.sym} 440 600 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 440 570 0 0 {name=l71 lab=w0}
C {devices/lab_pin.sym} 440 630 0 0 {name=l72 lab=VSS}
T {reset breaks pull-down} 480 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M19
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
C {devices/lab_pin.sym} 820 600 0 0 {name=l73 lab=RSTN}
C {devices/lab_pin.sym} 860 600 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 860 570 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 860 630 0 0 {name=l76 lab=a0}
T {reset sets 1} 900 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=M20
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
C {devices/lab_pin.sym} 1240 600 0 0 {name=l77 lab=a0}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l80 lab=s1}
T {stage 1} 1320 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 600 0 0 {name=M21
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
C {devices/lab_pin.sym} 1660 600 0 0 {name=l81 lab=CK}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l83 lab=s1}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l84 lab=x1}
T {stage 1 clock} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M22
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
C {devices/lab_pin.sym} 2080 600 0 0 {name=l85 lab=a0}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l87 lab=x1}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l88 lab=VSS}
T {stage 1} 2160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 600 0 0 {name=M23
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
C {devices/lab_pin.sym} 2500 600 0 0 {name=l89 lab=CK}
C {devices/lab_pin.sym} 2540 600 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 2540 570 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 2540 630 0 0 {name=l92 lab=y1}
T {precharge} 2580 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 600 0 0 {name=M24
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
C {devices/lab_pin.sym} 2920 600 0 0 {name=l93 lab=x1}
C {devices/lab_pin.sym} 2960 600 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2960 570 0 0 {name=l95 lab=y1}
C {devices/lab_pin.sym} 2960 630 0 0 {name=l96 lab=u1}
T {evaluate, beats stage 3} 3000 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M25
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
C {devices/lab_pin.sym} -20 900 0 0 {name=l97 lab=CK}
C {devices/lab_pin.sym} 20 900 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 870 0 0 {name=l99 lab=u1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l100 lab=VSS}
T {evaluate, beats stage 3} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=M26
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
C {devices/lab_pin.sym} 400 900 0 0 {name=l101 lab=RST}
C {devices/lab_pin.sym} 440 900 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 440 870 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 930 0 0 {name=l104 lab=w1}
T {reset breaks pull-up} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=M27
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
C {devices/lab_pin.sym} 820 900 0 0 {name=l105 lab=y1}
C {devices/lab_pin.sym} 860 900 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 860 870 0 0 {name=l107 lab=w1}
C {devices/lab_pin.sym} 860 930 0 0 {name=l108 lab=a1}
T {output pull-up, 2-stack} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=M28
L=0.15
W=0.64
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
C {devices/lab_pin.sym} 1240 900 0 0 {name=l109 lab=CK}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l111 lab=a1}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l112 lab=v1}
T {output, 2-stack} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=M29
L=0.15
W=0.64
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
C {devices/lab_pin.sym} 1660 900 0 0 {name=l113 lab=y1}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l115 lab=v1}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l116 lab=VSS}
T {output, 2-stack} 1740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M30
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
C {devices/lab_pin.sym} 2080 900 0 0 {name=l117 lab=RST}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l119 lab=a1}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l120 lab=VSS}
T {reset sets 0} 2160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 900 0 0 {name=M31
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
C {devices/lab_pin.sym} 2500 900 0 0 {name=l121 lab=a1}
C {devices/lab_pin.sym} 2540 900 0 0 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 2540 870 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2540 930 0 0 {name=l124 lab=s2}
T {stage 1} 2580 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 900 0 0 {name=M32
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
C {devices/lab_pin.sym} 2920 900 0 0 {name=l125 lab=CK}
C {devices/lab_pin.sym} 2960 900 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 2960 870 0 0 {name=l127 lab=s2}
C {devices/lab_pin.sym} 2960 930 0 0 {name=l128 lab=x2}
T {stage 1 clock} 3000 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M33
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l129 lab=a1}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l131 lab=x2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l132 lab=VSS}
T {stage 1} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=M34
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
C {devices/lab_pin.sym} 400 1200 0 0 {name=l133 lab=CK}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l136 lab=y2}
T {precharge} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=M35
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
C {devices/lab_pin.sym} 820 1200 0 0 {name=l137 lab=x2}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l139 lab=y2}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l140 lab=u2}
T {evaluate, beats stage 3} 900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=M36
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
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l141 lab=CK}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l143 lab=u2}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l144 lab=VSS}
T {evaluate, beats stage 3} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M37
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
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l145 lab=y2}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l148 lab=a2}
T {output pull-up} 1740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M38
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
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l149 lab=CK}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l151 lab=a2}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l152 lab=v2}
T {output, 3-stack} 2160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1200 0 0 {name=M39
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
C {devices/lab_pin.sym} 2500 1200 0 0 {name=l153 lab=y2}
C {devices/lab_pin.sym} 2540 1200 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2540 1170 0 0 {name=l155 lab=v2}
C {devices/lab_pin.sym} 2540 1230 0 0 {name=l156 lab=w2}
T {output, 3-stack} 2580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1200 0 0 {name=M40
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
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l157 lab=RSTN}
C {devices/lab_pin.sym} 2960 1200 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 2960 1170 0 0 {name=l159 lab=w2}
C {devices/lab_pin.sym} 2960 1230 0 0 {name=l160 lab=VSS}
T {reset breaks pull-down} 3000 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M41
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=l161 lab=RSTN}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l164 lab=a2}
T {reset sets 1} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=M42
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
C {devices/lab_pin.sym} 400 1500 0 0 {name=l165 lab=a2}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l168 lab=s3}
T {stage 1} 480 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1500 0 0 {name=M43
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
C {devices/lab_pin.sym} 820 1500 0 0 {name=l169 lab=CK}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l170 lab=VDD}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l171 lab=s3}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l172 lab=x3}
T {stage 1 clock} 900 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1500 0 0 {name=M44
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
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l173 lab=a2}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l175 lab=x3}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l176 lab=VSS}
T {stage 1} 1320 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1500 0 0 {name=M45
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
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l177 lab=CK}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l180 lab=y3}
T {precharge} 1740 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M46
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
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l181 lab=x3}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l183 lab=y3}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l184 lab=u3}
T {evaluate, beats stage 3} 2160 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1500 0 0 {name=M47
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
C {devices/lab_pin.sym} 2500 1500 0 0 {name=l185 lab=CK}
C {devices/lab_pin.sym} 2540 1500 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 2540 1470 0 0 {name=l187 lab=u3}
C {devices/lab_pin.sym} 2540 1530 0 0 {name=l188 lab=VSS}
T {evaluate, beats stage 3} 2580 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1500 0 0 {name=M48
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
C {devices/lab_pin.sym} 2920 1500 0 0 {name=l189 lab=RST}
C {devices/lab_pin.sym} 2960 1500 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 2960 1470 0 0 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2960 1530 0 0 {name=l192 lab=w3}
T {reset breaks pull-up} 3000 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M49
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l193 lab=y3}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l195 lab=w3}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l196 lab=a3}
T {output pull-up, 2-stack} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=M50
L=0.15
W=0.64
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
C {devices/lab_pin.sym} 400 1800 0 0 {name=l197 lab=CK}
C {devices/lab_pin.sym} 440 1800 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l199 lab=a3}
C {devices/lab_pin.sym} 440 1830 0 0 {name=l200 lab=v3}
T {output, 2-stack} 480 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1800 0 0 {name=M51
L=0.15
W=0.64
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
C {devices/lab_pin.sym} 820 1800 0 0 {name=l201 lab=y3}
C {devices/lab_pin.sym} 860 1800 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 860 1770 0 0 {name=l203 lab=v3}
C {devices/lab_pin.sym} 860 1830 0 0 {name=l204 lab=VSS}
T {output, 2-stack} 900 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1800 0 0 {name=M52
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
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l205 lab=RST}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l207 lab=a3}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l208 lab=VSS}
T {reset sets 0} 1320 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1800 0 0 {name=M53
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
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l209 lab=a3}
C {devices/lab_pin.sym} 1700 1800 0 0 {name=l210 lab=VDD}
C {devices/lab_pin.sym} 1700 1770 0 0 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1700 1830 0 0 {name=l212 lab=a3b}
T {mux needs not a3} 1740 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1800 0 0 {name=M54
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
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l213 lab=a3}
C {devices/lab_pin.sym} 2120 1800 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 2120 1770 0 0 {name=l215 lab=a3b}
C {devices/lab_pin.sym} 2120 1830 0 0 {name=l216 lab=VSS}
T {mux needs not a3} 2160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1800 0 0 {name=M55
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
C {devices/lab_pin.sym} 2500 1800 0 0 {name=l217 lab=RSTN}
C {devices/lab_pin.sym} 2540 1800 0 0 {name=l218 lab=VDD}
C {devices/lab_pin.sym} 2540 1770 0 0 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 2540 1830 0 0 {name=l220 lab=RST}
T {reset polarity} 2580 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1800 0 0 {name=M56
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
C {devices/lab_pin.sym} 2920 1800 0 0 {name=l221 lab=RSTN}
C {devices/lab_pin.sym} 2960 1800 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 2960 1770 0 0 {name=l223 lab=RST}
C {devices/lab_pin.sym} 2960 1830 0 0 {name=l224 lab=VSS}
T {reset polarity} 3000 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M57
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
C {devices/lab_pin.sym} -20 2100 0 0 {name=l225 lab=a2}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l226 lab=VDD}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l228 lab=FB}
T {FB driver, 15 fF load} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2100 0 0 {name=M58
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
C {devices/lab_pin.sym} 400 2100 0 0 {name=l229 lab=a2}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 440 2070 0 0 {name=l231 lab=FB}
C {devices/lab_pin.sym} 440 2130 0 0 {name=l232 lab=VSS}
T {FB driver, 15 fF load} 480 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2100 0 0 {name=Cwire1 value=5f}
C {devices/lab_pin.sym} 840 2070 0 0 {name=l233 lab=CK}
C {devices/lab_pin.sym} 840 2130 0 0 {name=l234 lab=VSS}
T {wire} 870 2090 0 0 0.2 0.2 {}
