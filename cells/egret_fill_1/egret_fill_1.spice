* egret_fill_1 filler, one site
.subckt egret_fill_1 VDD VSS
.ends egret_fill_1
