* sg13g2_xor2_1, ports in the order of its extracted netlist
.subckt sg13g2_xor2_1 X A B VDD VSS
.ends sg13g2_xor2_1
