v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lfrc: loop filter network R3 + C2 || C1 each side, LOOPEN reset switches} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=LOOPEN}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R3P
W=1
L=37.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=MIDP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {R3 12.6k, W=1 matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1P model=cap_mim_m3_1 W=22.77 L=22.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l4 lab=INP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l5 lab=OUTN}
T {C1 1.05 pF; c1 to output} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2P0 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 lab=MIDP}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 lab=OUTN}
T {C2 unit 1.975 pF, 8 of} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2P1 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 lab=MIDP}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 lab=OUTN}
T {C2 unit} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2P2 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 lab=MIDP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l11 lab=OUTN}
T {C2 unit} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2P3 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l12 lab=MIDP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l13 lab=OUTN}
T {C2 unit} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C2P4 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l14 lab=MIDP}
C {devices/lab_pin.sym} 400 230 0 0 {name=l15 lab=OUTN}
T {C2 unit} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2P5 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l16 lab=MIDP}
C {devices/lab_pin.sym} 600 230 0 0 {name=l17 lab=OUTN}
T {C2 unit} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2P6 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l18 lab=MIDP}
C {devices/lab_pin.sym} 800 230 0 0 {name=l19 lab=OUTN}
T {C2 unit} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C2P7 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l20 lab=MIDP}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l21 lab=OUTN}
T {C2 unit} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNS2P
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=LOOPENB}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l24 lab=MIDP}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l25 lab=OUTN}
T {shorts C2; L=0.5 leakage} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MPS2P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l26 lab=LOOPEN}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l28 lab=OUTN}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l29 lab=MIDP}
T {TG partner} 1340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNS1P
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l30 lab=LOOPENB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l32 lab=INP}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=OUTN}
T {shorts C1; L=0.5 leakage} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 220 0 0 {name=MPS1P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l34 lab=LOOPEN}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l36 lab=OUTN}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l37 lab=INP}
T {TG partner} 1640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R3N
W=1
L=37.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l38 lab=INN}
C {devices/lab_pin.sym} 0 730 0 0 {name=l39 lab=MIDN}
C {devices/lab_pin.sym} -20 700 0 0 {name=l40 lab=VSS}
T {R3 12.6k, W=1 matching} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=C1N model=cap_mim_m3_1 W=22.77 L=22.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 0 {name=l41 lab=INN}
C {devices/lab_pin.sym} 200 730 0 0 {name=l42 lab=OUTP}
T {C1 1.05 pF; c1 to output} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 700 0 0 {name=C2N0 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l43 lab=MIDN}
C {devices/lab_pin.sym} 400 730 0 0 {name=l44 lab=OUTP}
T {C2 unit 1.975 pF, 8 of} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C2N1 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 0 {name=l45 lab=MIDN}
C {devices/lab_pin.sym} 600 730 0 0 {name=l46 lab=OUTP}
T {C2 unit} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 700 0 0 {name=C2N2 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l47 lab=MIDN}
C {devices/lab_pin.sym} 800 730 0 0 {name=l48 lab=OUTP}
T {C2 unit} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 700 0 0 {name=C2N3 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l49 lab=MIDN}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l50 lab=OUTP}
T {C2 unit} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C2N4 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l51 lab=MIDN}
C {devices/lab_pin.sym} 400 930 0 0 {name=l52 lab=OUTP}
T {C2 unit} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=C2N5 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 870 0 0 {name=l53 lab=MIDN}
C {devices/lab_pin.sym} 600 930 0 0 {name=l54 lab=OUTP}
T {C2 unit} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C2N6 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l55 lab=MIDN}
C {devices/lab_pin.sym} 800 930 0 0 {name=l56 lab=OUTP}
T {C2 unit} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 900 0 0 {name=C2N7 model=cap_mim_m3_1 W=31.28 L=31.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l57 lab=MIDN}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l58 lab=OUTP}
T {C2 unit} 1040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=MNS2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l59 lab=LOOPENB}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l61 lab=MIDN}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l62 lab=OUTP}
T {shorts C2; L=0.5 leakage} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 920 0 0 {name=MPS2N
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l63 lab=LOOPEN}
C {devices/lab_pin.sym} 1320 920 0 0 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 1320 890 0 0 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l66 lab=MIDN}
T {TG partner} 1340 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MNS1N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l67 lab=LOOPENB}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l69 lab=INN}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l70 lab=OUTP}
T {shorts C1; L=0.5 leakage} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 920 0 0 {name=MPS1N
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l71 lab=LOOPEN}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 1620 890 0 0 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l74 lab=INN}
T {TG partner} 1640 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MPI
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
C {devices/lab_pin.sym} 1880 0 0 0 {name=l75 lab=LOOPEN}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l78 lab=LOOPENB}
T {LOOPEN inverter} 1940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 220 0 0 {name=MNI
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
C {devices/lab_pin.sym} 1880 220 0 0 {name=l79 lab=LOOPEN}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l81 lab=LOOPENB}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l82 lab=VSS}
T {min size} 1940 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 0 0 0 {name=Cwire1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l83 lab=LOOPEN}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l84 lab=VSS}
T {wire} 2120 -10 0 0 0.2 0.2 {}
