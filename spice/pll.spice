* pll: the IP's top level

* Control pins are ports until the control logic joins this level.
.subckt pll REF EN FAST LOOPEN PFDEN B0 B1 B2 R6 R7 R8 RSTN D0 D1 D2 D3 OE
+ CLK0 CLK90 CLK180 CLK270 FBL PERR VDD VSS
xana REF EN FAST LOOPEN PFDEN B0 B1 B2 R6 R7 R8 RSTN D0 D1 D2 D3 OE
+ CLK0 CLK90 CLK180 CLK270 FBL PERR VDD VSS pll_analog
.ends pll
