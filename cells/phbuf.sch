v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phbuf: phase buffer with duty trim and glitch-free enable} -400 -700 0 0 0.5 0.5 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -580 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=D0}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=D1}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=D2}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=D3}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=OE}
C {devices/ipin.sym} -600 -460 0 0 {name=p8 lab=NB_BUF}
C {devices/opin.sym} -600 -440 0 0 {name=p9 lab=OUT}
C {devices/iopin.sym} -600 -420 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -600 -400 0 0 {name=p11 lab=VSS}
T {NB_BUF: tail and trim units mirror the bias diode} -400 -420 0 0 0.3 0.3 {}
T {receiver: NMOS pair on the ring swing, poly loads} -400 -280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN1
L=0.5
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
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=DA}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l4 lab=T}
T {4 x 0.5: 2.8 mV sigma(Vt), 8-10 fF an input} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=MN2
L=0.5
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
C {devices/lab_pin.sym} 460 -200 0 0 {name=l5 lab=INN}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l7 lab=DB}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l8 lab=T}
T {twin of MN1} 520 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=MN3
L=1
W=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l9 lab=NB_BUF}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l11 lab=T}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l12 lab=VSS}
T {tail: 6 units of the bias diode, 60 uA} 1000 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 -200 0 0 {name=RA
W=0.69
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -230 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1440 -170 0 0 {name=l14 lab=DA}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l15 lab=VSS}
T {12 kohm: 0.7 V steered, DA stays above the tail} 1480 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -200 0 0 {name=RB
W=0.69
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l17 lab=DB}
C {devices/lab_pin.sym} 1900 -200 0 0 {name=l18 lab=VSS}
T {twin of RA} 1960 -260 0 0 0.2 0.2 {}
T {AC coupling: X sits where its own inverter switches} -400 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l19 lab=XP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l20 lab=DB}
T {50 fF: bottom plate on the driven side} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 0 0 {name=CN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l21 lab=XN}
C {devices/lab_pin.sym} 480 330 0 0 {name=l22 lab=DA}
T {twin of CP} 520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 960 300 0 0 {name=RFP
W=0.35
L=17.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 270 0 0 {name=l23 lab=AN}
C {devices/lab_pin.sym} 960 330 0 0 {name=l24 lab=XP}
C {devices/lab_pin.sym} 940 300 0 0 {name=l25 lab=VSS}
T {100 kohm self-bias: X sits at its switching point} 1000 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 300 0 0 {name=RFN
W=0.35
L=17.5
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l26 lab=AP}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l27 lab=XN}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l28 lab=VSS}
T {twin of RFP; trim currents flow in it} 1480 240 0 0 0.2 0.2 {}
T {CMOS stage: AP sets the rising edge of OUT} -400 720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN11
L=0.15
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
C {devices/lab_pin.sym} -20 800 0 0 {name=l29 lab=XP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 20 770 0 0 {name=l31 lab=AN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l32 lab=VSS}
T {twin of MN12; AN clocks the flops} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MP11
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} 460 800 0 0 {name=l33 lab=XP}
C {devices/lab_pin.sym} 500 800 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 500 770 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 500 830 0 0 {name=l36 lab=AN}
T {twin of MP12} 520 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 800 0 0 {name=MN12
L=0.15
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
C {devices/lab_pin.sym} 940 800 0 0 {name=l37 lab=XN}
C {devices/lab_pin.sym} 980 800 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 980 770 0 0 {name=l39 lab=AP}
C {devices/lab_pin.sym} 980 830 0 0 {name=l40 lab=VSS}
T {OUT fall} 1000 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 800 0 0 {name=MP12
L=0.15
W=6
nf=2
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
C {devices/lab_pin.sym} 1420 800 0 0 {name=l41 lab=XN}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l44 lab=AP}
T {OUT rise} 1480 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 800 0 0 {name=MN13
L=0.5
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
C {devices/lab_pin.sym} 1900 800 0 0 {name=l45 lab=AN}
C {devices/lab_pin.sym} 1940 800 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1940 770 0 0 {name=l47 lab=AP}
C {devices/lab_pin.sym} 1940 830 0 0 {name=l48 lab=VSS}
T {weak latch: AN, AP cross together} 1960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MP13
L=0.5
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
C {devices/lab_pin.sym} 2380 800 0 0 {name=l49 lab=AN}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l52 lab=AP}
T {weak latch} 2440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 800 0 0 {name=MN14
L=0.5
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
C {devices/lab_pin.sym} 2860 800 0 0 {name=l53 lab=AP}
C {devices/lab_pin.sym} 2900 800 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 2900 770 0 0 {name=l55 lab=AN}
C {devices/lab_pin.sym} 2900 830 0 0 {name=l56 lab=VSS}
T {weak latch} 2920 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 800 0 0 {name=MP14
L=0.5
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
C {devices/lab_pin.sym} 3340 800 0 0 {name=l57 lab=AP}
C {devices/lab_pin.sym} 3380 800 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 3380 770 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 3380 830 0 0 {name=l60 lab=AN}
T {weak latch} 3400 740 0 0 0.2 0.2 {}
T {enable gate G = NAND(AP, E); AN carries its twin load and clocks the flops} -400 1220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN5
L=0.15
W=3.5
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
C {devices/lab_pin.sym} -20 1300 0 0 {name=l61 lab=AP}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l63 lab=G}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l64 lab=GM}
T {G falls fast: second in OUT rise} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1300 0 0 {name=MN6
L=0.15
W=3.5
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
C {devices/lab_pin.sym} 460 1300 0 0 {name=l65 lab=E}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 500 1270 0 0 {name=l67 lab=GM}
C {devices/lab_pin.sym} 500 1330 0 0 {name=l68 lab=VSS}
T {enable at the foot, static} 520 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=MP5
L=0.15
W=3.5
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
C {devices/lab_pin.sym} 940 1300 0 0 {name=l69 lab=AP}
C {devices/lab_pin.sym} 980 1300 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 980 1270 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 980 1330 0 0 {name=l72 lab=G}
T {G's rise and the + trim set OUT fall} 1000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1300 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l73 lab=E}
C {devices/lab_pin.sym} 1460 1300 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1460 1270 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1460 1330 0 0 {name=l76 lab=G}
T {holds G high while gated} 1480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1300 0 0 {name=MN7
L=0.5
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
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l77 lab=AN}
C {devices/lab_pin.sym} 1940 1300 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1940 1270 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1940 1330 0 0 {name=l80 lab=VSS}
T {gate load: AN sees what AP sees} 1960 1240 0 0 0.2 0.2 {}
T {output driver} -400 1720 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN9
L=0.15
W=3.5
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
C {devices/lab_pin.sym} -20 1800 0 0 {name=l81 lab=G}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l83 lab=OUT}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l84 lab=VSS}
T {clkbuf_8 + 30 fF: 20 ps edges} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1800 0 0 {name=MP9
L=0.15
W=7
nf=2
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
C {devices/lab_pin.sym} 460 1800 0 0 {name=l85 lab=G}
C {devices/lab_pin.sym} 500 1800 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 500 1770 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 500 1830 0 0 {name=l88 lab=OUT}
T {W=7: 5.7 mV sigma(Vt) on OUT rise} 520 1740 0 0 0.2 0.2 {}
T {OE sampled twice as AN rises (static latches on AN and AP)} -400 2220 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MNA1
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
C {devices/lab_pin.sym} -20 2300 0 0 {name=l89 lab=AP}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l91 lab=OE}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l92 lab=MA}
T {OE into the first master} 40 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2300 0 0 {name=MPA1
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
C {devices/lab_pin.sym} 460 2300 0 0 {name=l93 lab=AN}
C {devices/lab_pin.sym} 500 2300 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l95 lab=MA}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l96 lab=OE}
C {sky130_fd_pr/nfet_01v8.sym} 960 2300 0 0 {name=MNA2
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
C {devices/lab_pin.sym} 940 2300 0 0 {name=l97 lab=MA}
C {devices/lab_pin.sym} 980 2300 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 980 2270 0 0 {name=l99 lab=MAB}
C {devices/lab_pin.sym} 980 2330 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2300 0 0 {name=MPA2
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
C {devices/lab_pin.sym} 1420 2300 0 0 {name=l101 lab=MA}
C {devices/lab_pin.sym} 1460 2300 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 1460 2270 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1460 2330 0 0 {name=l104 lab=MAB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2300 0 0 {name=MNA3
L=0.3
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
C {devices/lab_pin.sym} 1900 2300 0 0 {name=l105 lab=MAB}
C {devices/lab_pin.sym} 1940 2300 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1940 2270 0 0 {name=l107 lab=FA}
C {devices/lab_pin.sym} 1940 2330 0 0 {name=l108 lab=VSS}
T {feedback, weak} 1960 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2300 0 0 {name=MPA3
L=0.3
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
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l109 lab=MAB}
C {devices/lab_pin.sym} 2420 2300 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2420 2270 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2420 2330 0 0 {name=l112 lab=FA}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2300 0 0 {name=MNA4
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
C {devices/lab_pin.sym} 2860 2300 0 0 {name=l113 lab=AN}
C {devices/lab_pin.sym} 2900 2300 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 2900 2270 0 0 {name=l115 lab=FA}
C {devices/lab_pin.sym} 2900 2330 0 0 {name=l116 lab=MA}
T {closes while the input gate is open} 2920 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 2300 0 0 {name=MPA4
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
C {devices/lab_pin.sym} 3340 2300 0 0 {name=l117 lab=AP}
C {devices/lab_pin.sym} 3380 2300 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 3380 2270 0 0 {name=l119 lab=MA}
C {devices/lab_pin.sym} 3380 2330 0 0 {name=l120 lab=FA}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MNB1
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
C {devices/lab_pin.sym} -20 2600 0 0 {name=l121 lab=AN}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l123 lab=MAB}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l124 lab=SA}
T {first slave: SAB = OE} 40 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2600 0 0 {name=MPB1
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
C {devices/lab_pin.sym} 460 2600 0 0 {name=l125 lab=AP}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 500 2570 0 0 {name=l127 lab=SA}
C {devices/lab_pin.sym} 500 2630 0 0 {name=l128 lab=MAB}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=MNB2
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
C {devices/lab_pin.sym} 940 2600 0 0 {name=l129 lab=SA}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 980 2570 0 0 {name=l131 lab=SAB}
C {devices/lab_pin.sym} 980 2630 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2600 0 0 {name=MPB2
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
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l133 lab=SA}
C {devices/lab_pin.sym} 1460 2600 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1460 2570 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1460 2630 0 0 {name=l136 lab=SAB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2600 0 0 {name=MNB3
L=0.3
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
C {devices/lab_pin.sym} 1900 2600 0 0 {name=l137 lab=SAB}
C {devices/lab_pin.sym} 1940 2600 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1940 2570 0 0 {name=l139 lab=FB}
C {devices/lab_pin.sym} 1940 2630 0 0 {name=l140 lab=VSS}
T {feedback, weak} 1960 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2600 0 0 {name=MPB3
L=0.3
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
C {devices/lab_pin.sym} 2380 2600 0 0 {name=l141 lab=SAB}
C {devices/lab_pin.sym} 2420 2600 0 0 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 2420 2570 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 2420 2630 0 0 {name=l144 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2600 0 0 {name=MNB4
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
C {devices/lab_pin.sym} 2860 2600 0 0 {name=l145 lab=AP}
C {devices/lab_pin.sym} 2900 2600 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2900 2570 0 0 {name=l147 lab=FB}
C {devices/lab_pin.sym} 2900 2630 0 0 {name=l148 lab=SA}
T {closes while the input gate is open} 2920 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 2600 0 0 {name=MPB4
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
C {devices/lab_pin.sym} 3340 2600 0 0 {name=l149 lab=AN}
C {devices/lab_pin.sym} 3380 2600 0 0 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 3380 2570 0 0 {name=l151 lab=SA}
C {devices/lab_pin.sym} 3380 2630 0 0 {name=l152 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MNC1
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
C {devices/lab_pin.sym} -20 2900 0 0 {name=l153 lab=AP}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l155 lab=SAB}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l156 lab=MC}
T {second master} 40 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 2900 0 0 {name=MPC1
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
C {devices/lab_pin.sym} 460 2900 0 0 {name=l157 lab=AN}
C {devices/lab_pin.sym} 500 2900 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l159 lab=MC}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l160 lab=SAB}
C {sky130_fd_pr/nfet_01v8.sym} 960 2900 0 0 {name=MNC2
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
C {devices/lab_pin.sym} 940 2900 0 0 {name=l161 lab=MC}
C {devices/lab_pin.sym} 980 2900 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 980 2870 0 0 {name=l163 lab=MCB}
C {devices/lab_pin.sym} 980 2930 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2900 0 0 {name=MPC2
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
C {devices/lab_pin.sym} 1420 2900 0 0 {name=l165 lab=MC}
C {devices/lab_pin.sym} 1460 2900 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1460 2870 0 0 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1460 2930 0 0 {name=l168 lab=MCB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2900 0 0 {name=MNC3
L=0.3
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
C {devices/lab_pin.sym} 1900 2900 0 0 {name=l169 lab=MCB}
C {devices/lab_pin.sym} 1940 2900 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1940 2870 0 0 {name=l171 lab=FC}
C {devices/lab_pin.sym} 1940 2930 0 0 {name=l172 lab=VSS}
T {feedback, weak} 1960 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2900 0 0 {name=MPC3
L=0.3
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
C {devices/lab_pin.sym} 2380 2900 0 0 {name=l173 lab=MCB}
C {devices/lab_pin.sym} 2420 2900 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 2420 2870 0 0 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2420 2930 0 0 {name=l176 lab=FC}
C {sky130_fd_pr/nfet_01v8.sym} 2880 2900 0 0 {name=MNC4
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
C {devices/lab_pin.sym} 2860 2900 0 0 {name=l177 lab=AN}
C {devices/lab_pin.sym} 2900 2900 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 2900 2870 0 0 {name=l179 lab=FC}
C {devices/lab_pin.sym} 2900 2930 0 0 {name=l180 lab=MC}
T {closes while the input gate is open} 2920 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 2900 0 0 {name=MPC4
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
C {devices/lab_pin.sym} 3340 2900 0 0 {name=l181 lab=AP}
C {devices/lab_pin.sym} 3380 2900 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 3380 2870 0 0 {name=l183 lab=MC}
C {devices/lab_pin.sym} 3380 2930 0 0 {name=l184 lab=FC}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MND1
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
C {devices/lab_pin.sym} -20 3200 0 0 {name=l185 lab=AN}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l187 lab=MCB}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l188 lab=ED}
T {second slave: E = OE one cycle later} 40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3200 0 0 {name=MPD1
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
C {devices/lab_pin.sym} 460 3200 0 0 {name=l189 lab=AP}
C {devices/lab_pin.sym} 500 3200 0 0 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 500 3170 0 0 {name=l191 lab=ED}
C {devices/lab_pin.sym} 500 3230 0 0 {name=l192 lab=MCB}
C {sky130_fd_pr/nfet_01v8.sym} 960 3200 0 0 {name=MND2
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
C {devices/lab_pin.sym} 940 3200 0 0 {name=l193 lab=ED}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 980 3170 0 0 {name=l195 lab=E}
C {devices/lab_pin.sym} 980 3230 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 3200 0 0 {name=MPD2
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
C {devices/lab_pin.sym} 1420 3200 0 0 {name=l197 lab=ED}
C {devices/lab_pin.sym} 1460 3200 0 0 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 1460 3170 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 1460 3230 0 0 {name=l200 lab=E}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3200 0 0 {name=MND3
L=0.3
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
C {devices/lab_pin.sym} 1900 3200 0 0 {name=l201 lab=E}
C {devices/lab_pin.sym} 1940 3200 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1940 3170 0 0 {name=l203 lab=FD}
C {devices/lab_pin.sym} 1940 3230 0 0 {name=l204 lab=VSS}
T {feedback, weak} 1960 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3200 0 0 {name=MPD3
L=0.3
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
C {devices/lab_pin.sym} 2380 3200 0 0 {name=l205 lab=E}
C {devices/lab_pin.sym} 2420 3200 0 0 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 2420 3170 0 0 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 2420 3230 0 0 {name=l208 lab=FD}
C {sky130_fd_pr/nfet_01v8.sym} 2880 3200 0 0 {name=MND4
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
C {devices/lab_pin.sym} 2860 3200 0 0 {name=l209 lab=AP}
C {devices/lab_pin.sym} 2900 3200 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 2900 3170 0 0 {name=l211 lab=FD}
C {devices/lab_pin.sym} 2900 3230 0 0 {name=l212 lab=ED}
T {closes while the input gate is open} 2920 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 3200 0 0 {name=MPD4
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
C {devices/lab_pin.sym} 3340 3200 0 0 {name=l213 lab=AN}
C {devices/lab_pin.sym} 3380 3200 0 0 {name=l214 lab=VDD}
C {devices/lab_pin.sym} 3380 3170 0 0 {name=l215 lab=ED}
C {devices/lab_pin.sym} 3380 3230 0 0 {name=l216 lab=FD}
T {duty trim: DC currents into XN's self-bias, two's complement} -400 3620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=MN20
L=16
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
C {devices/lab_pin.sym} -20 3700 0 0 {name=l217 lab=NB_BUF}
C {devices/lab_pin.sym} 20 3700 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l219 lab=PB}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l220 lab=VSS}
T {0.13 uA a unit: 0.8 % duty through RFN} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3700 0 0 {name=MP20
L=16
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
C {devices/lab_pin.sym} 460 3700 0 0 {name=l221 lab=PB}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 500 3670 0 0 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 500 3730 0 0 {name=l224 lab=PB}
T {gate line of the source units} 520 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 3700 0 0 {name=MN21
L=16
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
C {devices/lab_pin.sym} 940 3700 0 0 {name=l225 lab=NB_BUF}
C {devices/lab_pin.sym} 980 3700 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 980 3670 0 0 {name=l227 lab=IS0}
C {devices/lab_pin.sym} 980 3730 0 0 {name=l228 lab=VSS}
T {+1} 1000 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3700 0 0 {name=MN22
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
C {devices/lab_pin.sym} 1420 3700 0 0 {name=l229 lab=D0}
C {devices/lab_pin.sym} 1460 3700 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1460 3670 0 0 {name=l231 lab=XN}
C {devices/lab_pin.sym} 1460 3730 0 0 {name=l232 lab=IS0}
T {sinks: XN lower, OUT high longer} 1480 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 3700 0 0 {name=MN23
L=16
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 3700 0 0 {name=l233 lab=NB_BUF}
C {devices/lab_pin.sym} 1940 3700 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1940 3670 0 0 {name=l235 lab=IS1}
C {devices/lab_pin.sym} 1940 3730 0 0 {name=l236 lab=VSS}
T {+2} 1960 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3700 0 0 {name=MN24
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2380 3700 0 0 {name=l237 lab=D1}
C {devices/lab_pin.sym} 2420 3700 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 2420 3670 0 0 {name=l239 lab=XN}
C {devices/lab_pin.sym} 2420 3730 0 0 {name=l240 lab=IS1}
C {sky130_fd_pr/nfet_01v8.sym} 2880 3700 0 0 {name=MN25
L=16
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 3700 0 0 {name=l241 lab=NB_BUF}
C {devices/lab_pin.sym} 2900 3700 0 0 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 2900 3670 0 0 {name=l243 lab=IS2}
C {devices/lab_pin.sym} 2900 3730 0 0 {name=l244 lab=VSS}
T {+4} 2920 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 3700 0 0 {name=MN26
L=0.15
W=0.42
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3340 3700 0 0 {name=l245 lab=D2}
C {devices/lab_pin.sym} 3380 3700 0 0 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 3380 3670 0 0 {name=l247 lab=XN}
C {devices/lab_pin.sym} 3380 3730 0 0 {name=l248 lab=IS2}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MP27
L=16
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l249 lab=PB}
C {devices/lab_pin.sym} 20 4000 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 20 3970 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 20 4030 0 0 {name=l252 lab=IS3}
T {-8: sources into XN, OUT high shorter} 40 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 4000 0 0 {name=MP28
L=0.15
W=0.42
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 4000 0 0 {name=l253 lab=D3B}
C {devices/lab_pin.sym} 500 4000 0 0 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 500 3970 0 0 {name=l255 lab=IS3}
C {devices/lab_pin.sym} 500 4030 0 0 {name=l256 lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 960 4000 0 0 {name=MN29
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
C {devices/lab_pin.sym} 940 4000 0 0 {name=l257 lab=D3}
C {devices/lab_pin.sym} 980 4000 0 0 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 980 3970 0 0 {name=l259 lab=D3B}
C {devices/lab_pin.sym} 980 4030 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 4000 0 0 {name=MP29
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
C {devices/lab_pin.sym} 1420 4000 0 0 {name=l261 lab=D3}
C {devices/lab_pin.sym} 1460 4000 0 0 {name=l262 lab=VDD}
C {devices/lab_pin.sym} 1460 3970 0 0 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 1460 4030 0 0 {name=l264 lab=D3B}
T {bias off: X held away from the switching point} -400 4420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500 0 0 {name=MP30
L=16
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
C {devices/lab_pin.sym} -20 4500 0 0 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l266 lab=VDD}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l268 lab=BOFF}
T {weak pull-up, under 1 uA} 40 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 4500 0 0 {name=MN30
L=1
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
C {devices/lab_pin.sym} 460 4500 0 0 {name=l269 lab=NB_BUF}
C {devices/lab_pin.sym} 500 4500 0 0 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 500 4470 0 0 {name=l271 lab=BOFF}
C {devices/lab_pin.sym} 500 4530 0 0 {name=l272 lab=VSS}
T {BOFF low while NB_BUF is up: 5 uA capacity} 520 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 4500 0 0 {name=MN31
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
C {devices/lab_pin.sym} 940 4500 0 0 {name=l273 lab=BOFF}
C {devices/lab_pin.sym} 980 4500 0 0 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 980 4470 0 0 {name=l275 lab=BON}
C {devices/lab_pin.sym} 980 4530 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 4500 0 0 {name=MP31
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
C {devices/lab_pin.sym} 1420 4500 0 0 {name=l277 lab=BOFF}
C {devices/lab_pin.sym} 1460 4500 0 0 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 1460 4470 0 0 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1460 4530 0 0 {name=l280 lab=BON}
C {sky130_fd_pr/nfet_01v8.sym} 1920 4500 0 0 {name=MN32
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
C {devices/lab_pin.sym} 1900 4500 0 0 {name=l281 lab=BOFF}
C {devices/lab_pin.sym} 1940 4500 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 1940 4470 0 0 {name=l283 lab=XP}
C {devices/lab_pin.sym} 1940 4530 0 0 {name=l284 lab=VSS}
T {XP low, XN high: OUT low, no crowbar} 1960 4440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 4500 0 0 {name=MP32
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
C {devices/lab_pin.sym} 2380 4500 0 0 {name=l285 lab=BON}
C {devices/lab_pin.sym} 2420 4500 0 0 {name=l286 lab=VDD}
C {devices/lab_pin.sym} 2420 4470 0 0 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 2420 4530 0 0 {name=l288 lab=XN}
T {estimated wire} -400 4920 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 5000 0 0 {name=Cwire1 value=5f}
C {devices/lab_pin.sym} 0 4970 0 0 {name=l289 lab=NB_BUF}
C {devices/lab_pin.sym} 0 5030 0 0 {name=l290 lab=VSS}
T {wire} 40 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 5000 0 0 {name=Cwire2 value=2f}
C {devices/lab_pin.sym} 480 4970 0 0 {name=l291 lab=DA}
C {devices/lab_pin.sym} 480 5030 0 0 {name=l292 lab=VSS}
T {wire} 520 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 5000 0 0 {name=Cwire3 value=2f}
C {devices/lab_pin.sym} 960 4970 0 0 {name=l293 lab=DB}
C {devices/lab_pin.sym} 960 5030 0 0 {name=l294 lab=VSS}
T {wire} 1000 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1440 5000 0 0 {name=Cwire4 value=2f}
C {devices/lab_pin.sym} 1440 4970 0 0 {name=l295 lab=AN}
C {devices/lab_pin.sym} 1440 5030 0 0 {name=l296 lab=VSS}
T {wire} 1480 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 5000 0 0 {name=Cwire5 value=2f}
C {devices/lab_pin.sym} 1920 4970 0 0 {name=l297 lab=AP}
C {devices/lab_pin.sym} 1920 5030 0 0 {name=l298 lab=VSS}
T {wire} 1960 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 5000 0 0 {name=Cwire6 value=3f}
C {devices/lab_pin.sym} 2400 4970 0 0 {name=l299 lab=G}
C {devices/lab_pin.sym} 2400 5030 0 0 {name=l300 lab=VSS}
T {wire} 2440 4940 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 5000 0 0 {name=Cwire7 value=4f}
C {devices/lab_pin.sym} 2880 4970 0 0 {name=l301 lab=OUT}
C {devices/lab_pin.sym} 2880 5030 0 0 {name=l302 lab=VSS}
T {wire} 2920 4940 0 0 0.2 0.2 {}
