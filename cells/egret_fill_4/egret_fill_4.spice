* egret_fill_4 filler, four sites
.subckt egret_fill_4 VDD VSS
.ends egret_fill_4
