* egret_fill_1: no device; rails, wells and ring segments only. Written by hand.
.subckt egret_fill_1 VDD VSS
.ends egret_fill_1
