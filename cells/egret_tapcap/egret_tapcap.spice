* egret_tapcap row end: closed rings, no device
.subckt egret_tapcap VDD VSS
.ends egret_tapcap
