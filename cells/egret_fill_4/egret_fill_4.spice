* egret_fill_4: no device; rails, wells and ring segments only. Written by hand.
.subckt egret_fill_4 VDD VSS
.ends egret_fill_4
