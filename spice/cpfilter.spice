* cpfilter: charge pump, op-amp and loop filter network

* INP/INN are the op-amp's virtual grounds; VCP/VCN drive the vco
.subckt cpfilter UP UPB DN DNB IREP LOOPEN VCM NB_OA VCP VCN VDD VSS
xcp UP UPB DN DNB INP INN IREP LOOPEN VCM VDD VSS cp
xoa INP INN VCP VCN NB_OA VCM VDD VSS opamp
xrc INP INN VCP VCN LOOPEN VDD VSS lfrc
.ends cpfilter
