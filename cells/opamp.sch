v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp: fully differential two-stage Miller op-amp, CMFB to VCM} -400 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=NB_OA}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=VCM}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5
L=1
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=NB_OA}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {tail: 8 NB_OA units, 80 uA} 30 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M1
L=0.5
W=24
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
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=AP}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {lvt: tail headroom at 1.71 V} 290 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M2
L=0.5
W=24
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
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=AN}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {matches XM1} 550 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M15
L=0.5
W=2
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
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=AP}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
T {keep-alive: no all-off state as a follower} 810 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M16
L=0.5
W=2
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
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=AN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=VCM}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {keep-alive} 1070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M3
L=0.5
W=2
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
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=AP}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=CMC}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {load: 8 units at 5 uA, density of XM13} 1330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M4
L=0.5
W=2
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
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 lab=AN}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=CMC}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
T {matches XM3} 1590 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=M6
L=0.5
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=AP}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
T {16 load units at 5 uA: AP sits at CMC} 1850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M7
L=0.5
W=2
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=AN}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
T {matches XM6} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 0 {name=M8
L=1
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 270 0 0 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 240 300 0 0 {name=l38 lab=NB_OA}
C {devices/lab_pin.sym} 280 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 280 300 0 0 {name=l40 lab=VSS}
T {80 uA sink, 4 x the largest pump pulse} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M9
L=1
W=2
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 270 0 0 {name=l41 lab=OUTN}
C {devices/lab_pin.sym} 500 300 0 0 {name=l42 lab=NB_OA}
C {devices/lab_pin.sym} 540 330 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 540 300 0 0 {name=l44 lab=VSS}
T {matches XM8} 550 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 300 0 0 {name=RZ1
W=0.69
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 330 0 0 {name=l45 lab=ZP}
C {devices/lab_pin.sym} 780 270 0 0 {name=l46 lab=AP}
C {devices/lab_pin.sym} 760 300 0 0 {name=l47 lab=VSS}
T {zero near p2, 3.2 kohm} 810 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=RZ2
W=0.69
L=7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l48 lab=ZN}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l49 lab=AN}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l50 lab=VSS}
T {matches XRZ1} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=CC1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l51 lab=ZP}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l52 lab=OUTP}
T {Miller, 0.4 pF} 1330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 300 0 0 {name=CC2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l53 lab=ZN}
C {devices/lab_pin.sym} 1560 330 0 0 {name=l54 lab=OUTN}
T {matches XCC1} 1590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 300 0 0 {name=RS1
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l55 lab=CMS}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l56 lab=OUTP}
C {devices/lab_pin.sym} 1800 300 0 0 {name=l57 lab=VSS}
T {CM sense, 150 kohm; high_po: a plain resistor model} 1850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RS2
W=0.35
L=160
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l58 lab=CMS}
C {devices/lab_pin.sym} 0 570 0 0 {name=l59 lab=OUTN}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 lab=VSS}
T {matches XRS1} 30 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 600 0 0 {name=CS1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 260 630 0 0 {name=l62 lab=CMS}
T {sense bypass: CMS flat past the CM loop crossover} 290 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CS2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l63 lab=OUTN}
C {devices/lab_pin.sym} 520 630 0 0 {name=l64 lab=CMS}
T {matches XCS1} 550 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=M12
L=1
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
C {devices/lab_pin.sym} 800 570 0 0 {name=l65 lab=TCM}
C {devices/lab_pin.sym} 760 600 0 0 {name=l66 lab=NB_OA}
C {devices/lab_pin.sym} 800 630 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 800 600 0 0 {name=l68 lab=VSS}
T {CMFB tail, 20 uA} 810 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 600 0 0 {name=M10
L=0.5
W=6.5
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
C {devices/lab_pin.sym} 1060 570 0 0 {name=l69 lab=CMC}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l70 lab=CMS}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l71 lab=TCM}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l72 lab=VSS}
T {density of XM1 + XM15: TCM sits at TAIL} 1070 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=M11
L=0.5
W=6.5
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
C {devices/lab_pin.sym} 1320 570 0 0 {name=l73 lab=CMR}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l74 lab=VCM}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l75 lab=TCM}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l76 lab=VSS}
T {matches XM10} 1330 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M13
L=0.5
W=2
nf=1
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
C {devices/lab_pin.sym} 1580 630 0 0 {name=l77 lab=CMC}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l78 lab=CMC}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l80 lab=VDD}
T {2 load units at 5 uA} 1590 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 600 0 0 {name=M14
L=0.5
W=2
nf=1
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
C {devices/lab_pin.sym} 1840 630 0 0 {name=l81 lab=CMR}
C {devices/lab_pin.sym} 1800 600 0 0 {name=l82 lab=CMR}
C {devices/lab_pin.sym} 1840 570 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1840 600 0 0 {name=l84 lab=VDD}
T {matches XM13} 1850 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 900 0 0 {name=Cwire1
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 870 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 0 930 0 0 {name=l86 lab=VSS}
T {wire} 30 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 900 0 0 {name=Cwire2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 870 0 0 {name=l87 lab=OUTN}
C {devices/lab_pin.sym} 260 930 0 0 {name=l88 lab=VSS}
T {wire} 290 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 900 0 0 {name=Cwire3
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 870 0 0 {name=l89 lab=NB_OA}
C {devices/lab_pin.sym} 520 930 0 0 {name=l90 lab=VSS}
T {wire} 550 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 900 0 0 {name=Cwire4
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 780 870 0 0 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 780 930 0 0 {name=l92 lab=VSS}
T {wire} 810 840 0 0 0.2 0.2 {}
