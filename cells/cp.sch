v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: fully differential current-steering charge pump, Icp = IREP, own CMFB} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=UP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=UPB}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=DN}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=DNB}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=INP}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=INN}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=IREP}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=LOOPEN}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=VCM}
C {devices/iopin.sym} -400 -120 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0
L=2
W=40
nf=10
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=IREP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=A0}
T {IREP diode, L=2 matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP0C
L=0.5
W=20
nf=5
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
C {devices/lab_pin.sym} -20 220 0 0 {name=l5 lab=PC}
C {devices/lab_pin.sym} 20 220 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=A0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l8 lab=IREP}
T {wide-swing cascode} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP1
L=2
W=40
nf=10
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
C {devices/lab_pin.sym} 240 0 0 0 {name=l9 lab=IREP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 280 30 0 0 {name=l12 lab=A1}
T {P1, 1:1 of IREP} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MP1C
L=0.5
W=20
nf=5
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
C {devices/lab_pin.sym} 240 220 0 0 {name=l13 lab=PC}
C {devices/lab_pin.sym} 280 220 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 280 190 0 0 {name=l15 lab=A1}
C {devices/lab_pin.sym} 280 250 0 0 {name=l16 lab=SP1}
T {P1 cascode} 300 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP2
L=2
W=40
nf=10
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
C {devices/lab_pin.sym} 500 0 0 0 {name=l17 lab=IREP}
C {devices/lab_pin.sym} 540 0 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 540 30 0 0 {name=l20 lab=A2}
T {P2, 1:1 of IREP} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MP2C
L=0.5
W=20
nf=5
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
C {devices/lab_pin.sym} 500 220 0 0 {name=l21 lab=PC}
C {devices/lab_pin.sym} 540 220 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 540 190 0 0 {name=l23 lab=A2}
C {devices/lab_pin.sym} 540 250 0 0 {name=l24 lab=SP2}
T {P2 cascode} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MP3
L=2
W=40
nf=10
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
C {devices/lab_pin.sym} 760 0 0 0 {name=l25 lab=IREP}
C {devices/lab_pin.sym} 800 0 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l28 lab=A3}
T {copy for N reference} 820 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MP3C
L=0.5
W=20
nf=5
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
C {devices/lab_pin.sym} 760 220 0 0 {name=l29 lab=PC}
C {devices/lab_pin.sym} 800 220 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 800 190 0 0 {name=l31 lab=A3}
C {devices/lab_pin.sym} 800 250 0 0 {name=l32 lab=NREF}
T {matches P1 cascode} 820 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1020 0 0 0 {name=l33 lab=IREP}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l36 lab=NC}
T {0.4x, feeds NC diode} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPW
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l37 lab=PC}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l40 lab=PC}
T {weak diode sets PC} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MNW
L=3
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
C {devices/lab_pin.sym} 1020 660 0 0 {name=l41 lab=NC}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l43 lab=NC}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l44 lab=VSS}
T {weak diode sets NC} 1080 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MN5
L=3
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
C {devices/lab_pin.sym} 1280 660 0 0 {name=l45 lab=NC}
C {devices/lab_pin.sym} 1320 660 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l47 lab=PC}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l48 lab=VSS}
T {mirrors NC into PC diode} 1340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MSP1O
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
C {devices/lab_pin.sym} -20 440 0 0 {name=l49 lab=UPB}
C {devices/lab_pin.sym} 20 440 0 0 {name=l50 lab=SP1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l51 lab=SP1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l52 lab=INP}
T {P1 to INP on UP; well at source: no body effect at 0.9 V} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MSP1D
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
C {devices/lab_pin.sym} 240 440 0 0 {name=l53 lab=UP}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 lab=SP1}
C {devices/lab_pin.sym} 280 410 0 0 {name=l55 lab=SP1}
C {devices/lab_pin.sym} 280 470 0 0 {name=l56 lab=DUMP}
T {P1 to dump} 300 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MSP2O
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
C {devices/lab_pin.sym} 500 440 0 0 {name=l57 lab=DNB}
C {devices/lab_pin.sym} 540 440 0 0 {name=l58 lab=SP2}
C {devices/lab_pin.sym} 540 410 0 0 {name=l59 lab=SP2}
C {devices/lab_pin.sym} 540 470 0 0 {name=l60 lab=INN}
T {P2 to INN on DN} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MSP2D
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
C {devices/lab_pin.sym} 760 440 0 0 {name=l61 lab=DN}
C {devices/lab_pin.sym} 800 440 0 0 {name=l62 lab=SP2}
C {devices/lab_pin.sym} 800 410 0 0 {name=l63 lab=SP2}
C {devices/lab_pin.sym} 800 470 0 0 {name=l64 lab=DUMP}
T {P2 to dump} 820 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MSN1O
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
C {devices/lab_pin.sym} -20 660 0 0 {name=l65 lab=DN}
C {devices/lab_pin.sym} 20 660 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=INP}
C {devices/lab_pin.sym} 20 690 0 0 {name=l68 lab=SN1}
T {N1 from INP on DN} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MSN1D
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
C {devices/lab_pin.sym} 240 660 0 0 {name=l69 lab=DNB}
C {devices/lab_pin.sym} 280 660 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 280 630 0 0 {name=l71 lab=DUMP}
C {devices/lab_pin.sym} 280 690 0 0 {name=l72 lab=SN1}
T {N1 from dump} 300 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MSN2O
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
C {devices/lab_pin.sym} 500 660 0 0 {name=l73 lab=UP}
C {devices/lab_pin.sym} 540 660 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 540 630 0 0 {name=l75 lab=INN}
C {devices/lab_pin.sym} 540 690 0 0 {name=l76 lab=SN2}
T {N2 from INN on UP} 560 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MSN2D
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
C {devices/lab_pin.sym} 760 660 0 0 {name=l77 lab=UPB}
C {devices/lab_pin.sym} 800 660 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 800 630 0 0 {name=l79 lab=DUMP}
C {devices/lab_pin.sym} 800 690 0 0 {name=l80 lab=SN2}
T {N2 from dump} 820 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN0C
L=0.5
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
C {devices/lab_pin.sym} -20 880 0 0 {name=l81 lab=NC}
C {devices/lab_pin.sym} 20 880 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 20 850 0 0 {name=l83 lab=NREF}
C {devices/lab_pin.sym} 20 910 0 0 {name=l84 lab=B0}
T {wide-swing cascode} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN0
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
C {devices/lab_pin.sym} -20 1100 0 0 {name=l85 lab=NREF}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l87 lab=B0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l88 lab=VSS}
T {N reference diode, CM control node} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MN1C
L=0.5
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
C {devices/lab_pin.sym} 240 880 0 0 {name=l89 lab=NC}
C {devices/lab_pin.sym} 280 880 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 280 850 0 0 {name=l91 lab=SN1}
C {devices/lab_pin.sym} 280 910 0 0 {name=l92 lab=B1}
T {N1 cascode} 300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 240 1100 0 0 {name=l93 lab=NREF}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l95 lab=B1}
C {devices/lab_pin.sym} 280 1130 0 0 {name=l96 lab=VSS}
T {N1, 1:1 of NREF} 300 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MN2C
L=0.5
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
C {devices/lab_pin.sym} 500 880 0 0 {name=l97 lab=NC}
C {devices/lab_pin.sym} 540 880 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 540 850 0 0 {name=l99 lab=SN2}
C {devices/lab_pin.sym} 540 910 0 0 {name=l100 lab=B2}
T {N2 cascode} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MN2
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
C {devices/lab_pin.sym} 500 1100 0 0 {name=l101 lab=NREF}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l103 lab=B2}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l104 lab=VSS}
T {N2, 1:1 of NREF} 560 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MNT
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
C {devices/lab_pin.sym} 760 1100 0 0 {name=l105 lab=NB}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l107 lab=T}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l108 lab=VSS}
T {tail 0.8 Icp, G 110 uS} 820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 880 0 0 {name=MNSP
L=1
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
C {devices/lab_pin.sym} 760 880 0 0 {name=l109 lab=SENP}
C {devices/lab_pin.sym} 800 880 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 800 850 0 0 {name=l111 lab=X}
C {devices/lab_pin.sym} 800 910 0 0 {name=l112 lab=T}
T {CM sense, weak inversion} 820 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MNSN
L=1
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
C {devices/lab_pin.sym} 1020 880 0 0 {name=l113 lab=SENN}
C {devices/lab_pin.sym} 1060 880 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l115 lab=X}
C {devices/lab_pin.sym} 1060 910 0 0 {name=l116 lab=T}
T {CM sense} 1080 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MNRP
L=1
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
C {devices/lab_pin.sym} 1280 880 0 0 {name=l117 lab=VCM}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l119 lab=NREF}
C {devices/lab_pin.sym} 1320 910 0 0 {name=l120 lab=T}
T {VCM half} 1340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=MNRN
L=1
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
C {devices/lab_pin.sym} 1540 880 0 0 {name=l121 lab=VCM}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l123 lab=NREF}
C {devices/lab_pin.sym} 1580 910 0 0 {name=l124 lab=T}
T {VCM half} 1600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MPX
L=1.25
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
C {devices/lab_pin.sym} 1540 0 0 0 {name=l125 lab=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l128 lab=X}
T {load diode, X near NREF} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPY
L=1.25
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
C {devices/lab_pin.sym} 1800 0 0 0 {name=l129 lab=X}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l132 lab=NREF}
T {correction current into NREF} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MP5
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
C {devices/lab_pin.sym} 1540 220 0 0 {name=l133 lab=IREP}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l136 lab=A5}
T {0.4x copy for NB} 1600 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 220 0 0 {name=MP5C
L=0.5
W=8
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
C {devices/lab_pin.sym} 1800 220 0 0 {name=l137 lab=PC}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l139 lab=A5}
C {devices/lab_pin.sym} 1840 250 0 0 {name=l140 lab=NB}
T {cascode} 1860 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MNB
L=2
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
C {devices/lab_pin.sym} 1540 1100 0 0 {name=l141 lab=NB}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1580 1070 0 0 {name=l143 lab=NB}
C {devices/lab_pin.sym} 1580 1130 0 0 {name=l144 lab=VSS}
T {tail reference off NREF: no runaway} 1600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MPI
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
C {devices/lab_pin.sym} 2060 0 0 0 {name=l145 lab=LOOPEN}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l148 lab=LOOPENB}
T {LOOPEN inverter} 2120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=MNI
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
C {devices/lab_pin.sym} 2060 220 0 0 {name=l149 lab=LOOPEN}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2100 190 0 0 {name=l151 lab=LOOPENB}
C {devices/lab_pin.sym} 2100 250 0 0 {name=l152 lab=VSS}
T {min size} 2120 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1320 0 0 {name=MNG1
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
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l153 lab=LOOPEN}
C {devices/lab_pin.sym} 1060 1320 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l155 lab=INP}
C {devices/lab_pin.sym} 1060 1350 0 0 {name=l156 lab=SENP}
T {sense TG, min size} 1080 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1540 0 0 {name=MPG1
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
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l157 lab=LOOPENB}
C {devices/lab_pin.sym} 1060 1540 0 0 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 1060 1510 0 0 {name=l159 lab=SENP}
C {devices/lab_pin.sym} 1060 1570 0 0 {name=l160 lab=INP}
T {TG partner} 1080 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=MNG2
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
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l161 lab=LOOPENB}
C {devices/lab_pin.sym} 1320 1320 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1320 1290 0 0 {name=l163 lab=VCM}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l164 lab=SENP}
T {park: sense at VCM} 1340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1540 0 0 {name=MPG2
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
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l165 lab=LOOPEN}
C {devices/lab_pin.sym} 1320 1540 0 0 {name=l166 lab=VDD}
C {devices/lab_pin.sym} 1320 1510 0 0 {name=l167 lab=SENP}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l168 lab=VCM}
T {TG partner} 1340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1320 0 0 {name=MNG3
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
C {devices/lab_pin.sym} 1540 1320 0 0 {name=l169 lab=LOOPEN}
C {devices/lab_pin.sym} 1580 1320 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 1580 1290 0 0 {name=l171 lab=INN}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l172 lab=SENN}
T {sense TG, min size} 1600 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1540 0 0 {name=MPG3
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
C {devices/lab_pin.sym} 1540 1540 0 0 {name=l173 lab=LOOPENB}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l174 lab=VDD}
C {devices/lab_pin.sym} 1580 1510 0 0 {name=l175 lab=SENN}
C {devices/lab_pin.sym} 1580 1570 0 0 {name=l176 lab=INN}
T {TG partner} 1600 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1320 0 0 {name=MNG4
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
C {devices/lab_pin.sym} 1800 1320 0 0 {name=l177 lab=LOOPENB}
C {devices/lab_pin.sym} 1840 1320 0 0 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 1840 1290 0 0 {name=l179 lab=VCM}
C {devices/lab_pin.sym} 1840 1350 0 0 {name=l180 lab=SENN}
T {park: sense at VCM} 1860 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1540 0 0 {name=MPG4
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
C {devices/lab_pin.sym} 1800 1540 0 0 {name=l181 lab=LOOPEN}
C {devices/lab_pin.sym} 1840 1540 0 0 {name=l182 lab=VDD}
C {devices/lab_pin.sym} 1840 1510 0 0 {name=l183 lab=SENN}
C {devices/lab_pin.sym} 1840 1570 0 0 {name=l184 lab=VCM}
T {TG partner} 1860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1100 0 0 {name=MBT
L=2
W=24
nf=6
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
C {devices/lab_pin.sym} 1800 1100 0 0 {name=l185 lab=NB}
C {devices/lab_pin.sym} 1840 1100 0 0 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1840 1070 0 0 {name=l187 lab=T2}
C {devices/lab_pin.sym} 1840 1130 0 0 {name=l188 lab=VSS}
T {tail 1.2 Icp, dump drive} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=MBA
L=0.5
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
C {devices/lab_pin.sym} 2060 880 0 0 {name=l189 lab=VCM}
C {devices/lab_pin.sym} 2100 880 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l191 lab=X2}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l192 lab=T2}
T {follower: VCM line sees gates only} 2120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 880 0 0 {name=MBB
L=0.5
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
C {devices/lab_pin.sym} 2320 880 0 0 {name=l193 lab=DUMP}
C {devices/lab_pin.sym} 2360 880 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 2360 850 0 0 {name=l195 lab=DUMP}
C {devices/lab_pin.sym} 2360 910 0 0 {name=l196 lab=T2}
T {follower feedback} 2380 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 440 0 0 {name=MPBX
L=1
W=8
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
C {devices/lab_pin.sym} 2060 440 0 0 {name=l197 lab=X2}
C {devices/lab_pin.sym} 2100 440 0 0 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 2100 410 0 0 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l200 lab=X2}
T {load diode} 2120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 440 0 0 {name=MPBY
L=1
W=8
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
C {devices/lab_pin.sym} 2320 440 0 0 {name=l201 lab=X2}
C {devices/lab_pin.sym} 2360 440 0 0 {name=l202 lab=VDD}
C {devices/lab_pin.sym} 2360 410 0 0 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 2360 470 0 0 {name=l204 lab=DUMP}
T {load mirror} 2380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1320 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1290 0 0 {name=l205 lab=DUMP}
C {devices/lab_pin.sym} 2340 1350 0 0 {name=l206 lab=VSS}
T {dump reservoir, 0.46 pF} 2380 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 200 0 0 {name=Cwire1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 170 0 0 {name=l207 lab=IREP}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l208 lab=VSS}
T {wire} 2620 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 200 0 0 {name=Cwire2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l209 lab=INP}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l210 lab=VSS}
T {wire} 2740 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 200 0 0 {name=Cwire3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2840 170 0 0 {name=l211 lab=INN}
C {devices/lab_pin.sym} 2840 230 0 0 {name=l212 lab=VSS}
T {wire} 2860 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 200 0 0 {name=Cwire4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2960 170 0 0 {name=l213 lab=UP}
C {devices/lab_pin.sym} 2960 230 0 0 {name=l214 lab=VSS}
T {wire} 2980 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 400 0 0 {name=Cwire5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2600 370 0 0 {name=l215 lab=UPB}
C {devices/lab_pin.sym} 2600 430 0 0 {name=l216 lab=VSS}
T {wire} 2620 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 400 0 0 {name=Cwire6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l217 lab=DN}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l218 lab=VSS}
T {wire} 2740 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2840 400 0 0 {name=Cwire7
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2840 370 0 0 {name=l219 lab=DNB}
C {devices/lab_pin.sym} 2840 430 0 0 {name=l220 lab=VSS}
T {wire} 2860 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2960 400 0 0 {name=Cwire8
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2960 370 0 0 {name=l221 lab=LOOPEN}
C {devices/lab_pin.sym} 2960 430 0 0 {name=l222 lab=VSS}
T {wire} 2980 390 0 0 0.2 0.2 {}
