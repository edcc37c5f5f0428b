v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: fully differential charge pump, Icp = alpha IREP (alpha = 5/8), own CMFB parked while LOOPEN = 0, common-mode hold always on} -400 -400 0 0 0.4 0.4 {}
T {Common-mode hold: the switched CMFB reaches INP and INN only while UP or DN is on, a few % of a REF cycle in lock,
less than the switching charge each cycle leaves there. The hold senses SENP and SENN against VCM and pushes
equal currents into both sides at all times; its sources and sinks are matched, so only their mismatch is differential.} -400 1900 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP0
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IREP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IREP diode, 8 P units; lvt leaves the vco sink 0.8 V} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP1
L=4
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 lab=SP1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=IREP}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {alpha = mult/8; XMP1-3 and XMN0-2 share one mult} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2
L=4
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=SP2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=IREP}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {no cascode: Vds 0.8 V at ss 1.71 V} 550 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN1
L=2
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=SN1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=NREF}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {N sink, same mult as XMP1} 810 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN2
L=2
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=SN2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=NREF}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {matches XMN1} 1070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP3
L=4
W=4
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=NREF}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=IREP}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {N reference, Icp} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MN0
L=2
W=2
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=NREF}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=NREF}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {1:1 to the sinks: mismatch of the CM path is not multiplied} 1590 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MSP1O
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l29 lab=INP}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=UPB}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l31 lab=SP1}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=SP1}
T {well on its source; W=8 conducts near the UP/UPB crossing} 1850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MSP1D
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=DUMP}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=UP}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=SP1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=SP1}
T {steering pair, matched} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 300 0 0 {name=MSP2O
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 330 0 0 {name=l37 lab=INN}
C {devices/lab_pin.sym} 240 300 0 0 {name=l38 lab=DNB}
C {devices/lab_pin.sym} 280 270 0 0 {name=l39 lab=SP2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l40 lab=SP2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 300 0 0 {name=MSP2D
L=0.35
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 330 0 0 {name=l41 lab=DUMP}
C {devices/lab_pin.sym} 500 300 0 0 {name=l42 lab=DN}
C {devices/lab_pin.sym} 540 270 0 0 {name=l43 lab=SP2}
C {devices/lab_pin.sym} 540 300 0 0 {name=l44 lab=SP2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 300 0 0 {name=MSN1O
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 270 0 0 {name=l45 lab=INP}
C {devices/lab_pin.sym} 760 300 0 0 {name=l46 lab=DN}
C {devices/lab_pin.sym} 800 330 0 0 {name=l47 lab=SN1}
C {devices/lab_pin.sym} 800 300 0 0 {name=l48 lab=VSS}
T {lvt, W=4: 30 mV at 20 uA, ss 1.71 V -40 C} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 0 {name=MSN1D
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l49 lab=DUMP}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l50 lab=DNB}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l51 lab=SN1}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MSN2O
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l53 lab=INN}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l54 lab=UP}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l55 lab=SN2}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 300 0 0 {name=MSN2D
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 270 0 0 {name=l57 lab=DUMP}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l58 lab=UPB}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l59 lab=SN2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 300 0 0 {name=MP5
L=4
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 330 0 0 {name=l61 lab=NB}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l62 lab=IREP}
C {devices/lab_pin.sym} 1840 270 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l64 lab=VDD}
T {CMFB tail reference} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB
L=2
W=2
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
C {devices/lab_pin.sym} 20 570 0 0 {name=l65 lab=NB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=NB}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNT
L=2
W=2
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
C {devices/lab_pin.sym} 280 570 0 0 {name=l69 lab=T}
C {devices/lab_pin.sym} 240 600 0 0 {name=l70 lab=NB}
C {devices/lab_pin.sym} 280 630 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l72 lab=VSS}
T {CMFB tail IREP/4: correction at most IREP/8} 290 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 600 0 0 {name=MNSP
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 570 0 0 {name=l73 lab=X}
C {devices/lab_pin.sym} 500 600 0 0 {name=l74 lab=SENP}
C {devices/lab_pin.sym} 540 630 0 0 {name=l75 lab=T}
C {devices/lab_pin.sym} 540 600 0 0 {name=l76 lab=VSS}
T {sense half, 16 um2: low offset} 550 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 600 0 0 {name=MNSN
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 570 0 0 {name=l77 lab=X}
C {devices/lab_pin.sym} 760 600 0 0 {name=l78 lab=SENN}
C {devices/lab_pin.sym} 800 630 0 0 {name=l79 lab=T}
C {devices/lab_pin.sym} 800 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=MNRP
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l81 lab=XR}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l82 lab=VCM}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l83 lab=T}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l84 lab=VSS}
T {reference half} 1070 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=MNRN
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l85 lab=XR}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l86 lab=VCM}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l87 lab=T}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 600 0 0 {name=MPX
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l89 lab=X}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l90 lab=X}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l92 lab=VDD}
T {both halves on equal diodes: no split error} 1590 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 600 0 0 {name=MPR
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 630 0 0 {name=l93 lab=XR}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l94 lab=XR}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l96 lab=VDD}
T {matches XMPX} 1850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MPY
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=NREF}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=VDD}
T {sense half into NREF} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 900 0 0 {name=MPZ
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 930 0 0 {name=l101 lab=Z}
C {devices/lab_pin.sym} 240 900 0 0 {name=l102 lab=XR}
C {devices/lab_pin.sym} 280 870 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 280 900 0 0 {name=l104 lab=VDD}
T {reference half, turned} 290 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MNZ
L=2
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
C {devices/lab_pin.sym} 540 870 0 0 {name=l105 lab=Z}
C {devices/lab_pin.sym} 500 900 0 0 {name=l106 lab=Z}
C {devices/lab_pin.sym} 540 930 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 540 900 0 0 {name=l108 lab=VSS}
T {density of XMN0: Z sits at NREF} 550 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=MNZ2
L=2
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
C {devices/lab_pin.sym} 800 870 0 0 {name=l109 lab=NREF}
C {devices/lab_pin.sym} 760 900 0 0 {name=l110 lab=Z}
C {devices/lab_pin.sym} 800 930 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 800 900 0 0 {name=l112 lab=VSS}
T {reference half out of NREF} 810 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 900 0 0 {name=MP6
L=4
W=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l113 lab=NB2}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l114 lab=IREP}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l116 lab=VDD}
T {dump follower tail reference} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=MNB2
L=2
W=2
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
C {devices/lab_pin.sym} 1320 870 0 0 {name=l117 lab=NB2}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l118 lab=NB2}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MBT
L=2
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 870 0 0 {name=l121 lab=T2}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l122 lab=NB2}
C {devices/lab_pin.sym} 1580 930 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l124 lab=VSS}
T {dump tail 2 x IREP: takes a P/N imbalance} 1590 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 900 0 0 {name=MBA1
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l125 lab=X2}
C {devices/lab_pin.sym} 1800 900 0 0 {name=l126 lab=SENP}
C {devices/lab_pin.sym} 1840 930 0 0 {name=l127 lab=T2}
C {devices/lab_pin.sym} 1840 900 0 0 {name=l128 lab=VSS}
T {DUMP follows the sensed CM} 1850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MBA2
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=X2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=SENN}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=T2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1200 0 0 {name=MBB
L=1
W=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l133 lab=DUMP}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l134 lab=DUMP}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l135 lab=T2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MPBX
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l137 lab=X2}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l138 lab=X2}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1200 0 0 {name=MPBY
L=4
W=4
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l141 lab=DUMP}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l142 lab=X2}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1200 0 0 {name=CD model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1170 0 0 {name=l145 lab=DUMP}
C {devices/lab_pin.sym} 1040 1230 0 0 {name=l146 lab=VSS}
T {dump reservoir, 0.45 pF} 1070 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MPI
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
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l147 lab=LOOPENB}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l148 lab=LOOPEN}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MNI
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
C {devices/lab_pin.sym} 1580 1170 0 0 {name=l151 lab=LOOPENB}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l152 lab=LOOPEN}
C {devices/lab_pin.sym} 1580 1230 0 0 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1200 0 0 {name=MNG1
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
C {devices/lab_pin.sym} 1840 1170 0 0 {name=l155 lab=INP}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=l156 lab=LOOPEN}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l157 lab=SENP}
C {devices/lab_pin.sym} 1840 1200 0 0 {name=l158 lab=VSS}
T {sense INP while LOOPEN = 1} 1850 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPG1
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
C {devices/lab_pin.sym} 20 1530 0 0 {name=l159 lab=INP}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l160 lab=LOOPENB}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l161 lab=SENP}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=MNG2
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
C {devices/lab_pin.sym} 280 1470 0 0 {name=l163 lab=VCM}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l164 lab=LOOPENB}
C {devices/lab_pin.sym} 280 1530 0 0 {name=l165 lab=SENP}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l166 lab=VSS}
T {parked on VCM while LOOPEN = 0} 290 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MPG2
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
C {devices/lab_pin.sym} 540 1530 0 0 {name=l167 lab=VCM}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l168 lab=LOOPEN}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l169 lab=SENP}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 1500 0 0 {name=MNG3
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
C {devices/lab_pin.sym} 800 1470 0 0 {name=l171 lab=INN}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l172 lab=LOOPEN}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l173 lab=SENN}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MPG3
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
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l175 lab=INN}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l176 lab=LOOPENB}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l177 lab=SENN}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=MNG4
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
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l179 lab=VCM}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l180 lab=LOOPENB}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l181 lab=SENN}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=MPG4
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
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l183 lab=VCM}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l184 lab=LOOPEN}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l185 lab=SENN}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l186 lab=VDD}
C {devices/capa.sym} 1820 1500 0 0 {name=Cwire1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l187 lab=IREP}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l188 lab=VSS}
T {wire} 1850 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cwire2
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l189 lab=INP}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l190 lab=VSS}
T {wire} 30 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1800 0 0 {name=Cwire3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 1770 0 0 {name=l191 lab=INN}
C {devices/lab_pin.sym} 260 1830 0 0 {name=l192 lab=VSS}
T {wire} 290 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 1800 0 0 {name=Cwire4
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l193 lab=UP}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l194 lab=VSS}
T {wire} 550 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 1800 0 0 {name=Cwire5
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 1770 0 0 {name=l195 lab=UPB}
C {devices/lab_pin.sym} 780 1830 0 0 {name=l196 lab=VSS}
T {wire} 810 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1800 0 0 {name=Cwire6
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1040 1770 0 0 {name=l197 lab=DN}
C {devices/lab_pin.sym} 1040 1830 0 0 {name=l198 lab=VSS}
T {wire} 1070 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1800 0 0 {name=Cwire7
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1770 0 0 {name=l199 lab=DNB}
C {devices/lab_pin.sym} 1300 1830 0 0 {name=l200 lab=VSS}
T {wire} 1330 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1800 0 0 {name=Cwire8
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1560 1770 0 0 {name=l201 lab=LOOPEN}
C {devices/lab_pin.sym} 1560 1830 0 0 {name=l202 lab=VSS}
T {wire} 1590 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MHT1
L=2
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
C {devices/lab_pin.sym} 20 2070 0 0 {name=l203 lab=HT1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l204 lab=NB}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l206 lab=VSS}
T {hold tail, two units in series: about IREP/16} 30 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2100 0 0 {name=MHT2
L=2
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
C {devices/lab_pin.sym} 280 2070 0 0 {name=l207 lab=HT}
C {devices/lab_pin.sym} 240 2100 0 0 {name=l208 lab=NB}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l209 lab=HT1}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2100 0 0 {name=MHSP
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2070 0 0 {name=l211 lab=HX}
C {devices/lab_pin.sym} 500 2100 0 0 {name=l212 lab=SENP}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l213 lab=HT}
C {devices/lab_pin.sym} 540 2100 0 0 {name=l214 lab=VSS}
T {hold sense half, weak inversion} 550 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 2100 0 0 {name=MHSN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l215 lab=HX}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l216 lab=SENN}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l217 lab=HT}
C {devices/lab_pin.sym} 800 2100 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2100 0 0 {name=MHRP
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 2070 0 0 {name=l219 lab=HR}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l220 lab=VCM}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l221 lab=HT}
C {devices/lab_pin.sym} 1060 2100 0 0 {name=l222 lab=VSS}
T {hold reference half} 1070 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 2100 0 0 {name=MHRN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 2070 0 0 {name=l223 lab=HR}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l224 lab=VCM}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l225 lab=HT}
C {devices/lab_pin.sym} 1320 2100 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2100 0 0 {name=MHPX
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l227 lab=HX}
C {devices/lab_pin.sym} 1540 2100 0 0 {name=l228 lab=HX}
C {devices/lab_pin.sym} 1580 2070 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l230 lab=VDD}
T {L=20: 0.6 % matching at 0.5 uA} 1590 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 2100 0 0 {name=MHPR
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 2130 0 0 {name=l231 lab=HR}
C {devices/lab_pin.sym} 1800 2100 0 0 {name=l232 lab=HR}
C {devices/lab_pin.sym} 1840 2070 0 0 {name=l233 lab=VDD}
C {devices/lab_pin.sym} 1840 2100 0 0 {name=l234 lab=VDD}
T {matches XMHPX} 1850 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MHP1
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l235 lab=INP}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l236 lab=HR}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l238 lab=VDD}
T {source into INP, always on} 30 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2400 0 0 {name=MHP2
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 2430 0 0 {name=l239 lab=INN}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l240 lab=HR}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l241 lab=VDD}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l242 lab=VDD}
T {matches XMHP1} 290 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2400 0 0 {name=MHPM
L=20
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l243 lab=HM}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l244 lab=HX}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l246 lab=VDD}
T {sense half turned} 550 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 2400 0 0 {name=MHNM
L=20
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
C {devices/lab_pin.sym} 800 2370 0 0 {name=l247 lab=HM}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l248 lab=HM}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2400 0 0 {name=MHN1
L=20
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
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l251 lab=INP}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l252 lab=HM}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l254 lab=VSS}
T {sink from INP, always on} 1070 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=MHN2
L=20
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
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l255 lab=INN}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l256 lab=HM}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 1320 2400 0 0 {name=l258 lab=VSS}
T {matches XMHN1} 1330 2340 0 0 0.2 0.2 {}
