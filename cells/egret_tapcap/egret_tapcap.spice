* egret_tapcap: no device; rails, wells and ring segments only. Written by hand.
.subckt egret_tapcap VDD VSS
.ends egret_tapcap
