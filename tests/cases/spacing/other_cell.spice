* u, a cell of another name
.subckt u VDD VSS
.ends u
