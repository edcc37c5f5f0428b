* pll_analog: the analog core

.subckt pll_analog REF EN FAST LOOPEN PFDEN B0 B1 B2 R6 R7 R8 RSTN D0 D1 D2 D3 OE
+ CLK0 CLK90 CLK180 CLK270 FBL PERR VDD VSS

* bias and phase detector
xbias EN FAST NB_OA NB_VI NB_BUF VCM VDD VSS bias
xpfd REF FB PFDEN UP UPB DN DNB PERR VDD VSS pfd

* pump, op-amp and filter
xcpf UP UPB DN DNB IREP LOOPEN VCM NB_OA VCP VCN VDD VSS cpfilter

* ring oscillator
xvco VCP VCN B0 B1 B2 EN FAST NB_VI IREP S1P S1N S2P S2N S3P S3N S4P S4N VDD VSS vco

* output phases: stage 1 gives 0/180, stage 3 gives 90/270
xclk0 S1P S1N D0 D1 D2 D3 OE NB_BUF CLK0 VDD VSS phbuf
xclk180 S1N S1P D0 D1 D2 D3 OE NB_BUF CLK180 VDD VSS phbuf
xclk90 S3P S3N D0 D1 D2 D3 OE NB_BUF CLK90 VDD VSS phbuf
xclk270 S3N S3P D0 D1 D2 D3 OE NB_BUF CLK270 VDD VSS phbuf

* divider clock from stage 2, which runs while the outputs are gated
xdivbuf S2P S2N VSS VSS VSS VSS VDD NB_BUF DCK VDD VSS phbuf

* dummies, so that every ring stage carries two buffer inputs
xdum2 S2N S2P VSS VSS VSS VSS VSS NB_BUF DUM2 VDD VSS phbuf
xdum4p S4P S4N VSS VSS VSS VSS VSS NB_BUF DUM4P VDD VSS phbuf
xdum4n S4N S4P VSS VSS VSS VSS VSS NB_BUF DUM4N VDD VSS phbuf

* feedback divider; its clock buffer drives the PFD (FB) and the logic (FBL) apart
xdiv DCK R6 R7 R8 RSTN FB FBL VDD VSS div
.ends pll_analog
