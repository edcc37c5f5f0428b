v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phbuf: CML-to-CMOS phase buffer with duty trim and glitch-free enable} -400 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=D0}
C {devices/ipin.sym} -600 -340 0 0 {name=p4 lab=D1}
C {devices/ipin.sym} -600 -320 0 0 {name=p5 lab=D2}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=D3}
C {devices/ipin.sym} -600 -280 0 0 {name=p7 lab=OE}
C {devices/ipin.sym} -600 -260 0 0 {name=p8 lab=NB_BUF}
C {devices/opin.sym} -600 -240 0 0 {name=p9 lab=OUT}
C {devices/iopin.sym} -600 -220 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -600 -200 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=INN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=T}
T {Cin vs low-CM headroom} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 lab=INP}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 lab=A}
C {devices/lab_pin.sym} 440 30 0 0 {name=l8 lab=T}
T {Cin vs low-CM headroom} 480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3
L=1
W=12
nf=3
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
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=NB_BUF}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 860 30 0 0 {name=l12 lab=VSS}
T {tail 60 uA} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4
L=0.15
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
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l16 lab=A}
T {diode load} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M5
L=0.15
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
C {devices/lab_pin.sym} 1660 0 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l20 lab=Y}
T {1:1 pull-up of Y} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M6
L=0.15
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
C {devices/lab_pin.sym} 2080 0 0 0 {name=l21 lab=B}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l24 lab=B}
T {diode load} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7
L=0.15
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
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=B}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l28 lab=n}
T {1:1 into NMOS mirror} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M8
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
C {devices/lab_pin.sym} 400 300 0 0 {name=l29 lab=n}
C {devices/lab_pin.sym} 440 300 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 440 270 0 0 {name=l31 lab=n}
C {devices/lab_pin.sym} 440 330 0 0 {name=l32 lab=VSS}
T {NMOS mirror diode} 480 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 300 0 0 {name=M9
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
C {devices/lab_pin.sym} 820 300 0 0 {name=l33 lab=n}
C {devices/lab_pin.sym} 860 300 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 860 270 0 0 {name=l35 lab=Y}
C {devices/lab_pin.sym} 860 330 0 0 {name=l36 lab=VSS}
T {1:1 pull-down of Y} 900 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=M10
L=1
W=0.55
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
C {devices/lab_pin.sym} 1240 300 0 0 {name=l37 lab=NB_BUF}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l39 lab=A}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l40 lab=t0}
T {trim 1 unit, ~3 uA} 1320 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=M11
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
C {devices/lab_pin.sym} 1660 300 0 0 {name=l41 lab=D0}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l43 lab=t0}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l44 lab=VSS}
T {switch} 1740 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M12
L=1
W=1.1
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
C {devices/lab_pin.sym} 2080 300 0 0 {name=l45 lab=NB_BUF}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l47 lab=A}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l48 lab=t1}
T {trim 2 units} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13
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
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=D1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 lab=t1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l52 lab=VSS}
T {switch} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 600 0 0 {name=M14
L=1
W=2.2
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
C {devices/lab_pin.sym} 400 600 0 0 {name=l53 lab=NB_BUF}
C {devices/lab_pin.sym} 440 600 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 440 570 0 0 {name=l55 lab=A}
C {devices/lab_pin.sym} 440 630 0 0 {name=l56 lab=t2}
T {trim 4 units} 480 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 600 0 0 {name=M15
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
C {devices/lab_pin.sym} 820 600 0 0 {name=l57 lab=D2}
C {devices/lab_pin.sym} 860 600 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 860 570 0 0 {name=l59 lab=t2}
C {devices/lab_pin.sym} 860 630 0 0 {name=l60 lab=VSS}
T {switch} 900 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 600 0 0 {name=M16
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
C {devices/lab_pin.sym} 1240 600 0 0 {name=l61 lab=D3}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l64 lab=t3}
T {on top: light on Y} 1320 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=M17
L=1
W=1.8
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
C {devices/lab_pin.sym} 1660 600 0 0 {name=l65 lab=NB_BUF}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l67 lab=t3}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l68 lab=VSS}
T {trim -8 units (sized)} 1740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M18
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
C {devices/lab_pin.sym} 2080 600 0 0 {name=l69 lab=Y}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l72 lab=Z}
T {ratio sets duty} 2160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M19
L=0.15
W=1.1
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
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 lab=Y}
C {devices/lab_pin.sym} 20 900 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 lab=Z}
C {devices/lab_pin.sym} 20 930 0 0 {name=l76 lab=VSS}
T {ratio sets duty} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=M20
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
C {devices/lab_pin.sym} 400 900 0 0 {name=l77 lab=OE}
C {devices/lab_pin.sym} 440 900 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 440 870 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 440 930 0 0 {name=l80 lab=s1}
T {flop stage 1} 480 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 900 0 0 {name=M21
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
C {devices/lab_pin.sym} 820 900 0 0 {name=l81 lab=Z}
C {devices/lab_pin.sym} 860 900 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 860 870 0 0 {name=l83 lab=s1}
C {devices/lab_pin.sym} 860 930 0 0 {name=l84 lab=X1}
T {flop stage 1} 900 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 900 0 0 {name=M22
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
C {devices/lab_pin.sym} 1240 900 0 0 {name=l85 lab=OE}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l87 lab=X1}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l88 lab=VSS}
T {flop stage 1} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 900 0 0 {name=M23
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
C {devices/lab_pin.sym} 1660 900 0 0 {name=l89 lab=Z}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l92 lab=Y2}
T {precharge} 1740 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M24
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
C {devices/lab_pin.sym} 2080 900 0 0 {name=l93 lab=X1}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l95 lab=Y2}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l96 lab=u1}
T {evaluate, 2-stack} 2160 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25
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
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=Z}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l99 lab=u1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l100 lab=VSS}
T {evaluate, 2-stack} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=M26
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
C {devices/lab_pin.sym} 400 1200 0 0 {name=l101 lab=Y2}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l104 lab=L}
T {flop output} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=M27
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
C {devices/lab_pin.sym} 820 1200 0 0 {name=l105 lab=Z}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l107 lab=L}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l108 lab=v1}
T {small: L falls after Z} 900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=M28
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
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l109 lab=Y2}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l111 lab=v1}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l112 lab=VSS}
T {small: L falls after Z} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=M29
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
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l113 lab=L}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l116 lab=np}
T {driver, 2 in series} 1740 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=M30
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
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l117 lab=Z}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l119 lab=np}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l120 lab=OUT}
T {driver, 2 in series} 2160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M31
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
C {devices/lab_pin.sym} -20 1500 0 0 {name=l121 lab=Z}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l123 lab=OUT}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l124 lab=VSS}
T {driver pull-down} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1500 0 0 {name=M32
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
C {devices/lab_pin.sym} 400 1500 0 0 {name=l125 lab=L}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l127 lab=OUT}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l128 lab=VSS}
T {holds OUT low when off} 480 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1500 0 0 {name=Cwire1 value=5f}
C {devices/lab_pin.sym} 840 1470 0 0 {name=l129 lab=NB_BUF}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l130 lab=VSS}
T {wire} 870 1490 0 0 0.2 0.2 {}
