* broken inverter: a resistor holds its output at VDD, so no edge is measured
.subckt egret_inv_2 Y A VDD VSS
R0 Y VDD 100
C0 A VSS 5f
.ends egret_inv_2
