* Test fixture (tests/test_characterise.py): an inverter written for the tests, with the kit's device
* names and the sizes of egret_inv_2's schematic; not the cell's own file, so that the tests stand alone.
.subckt egret_inv_2 A Y
+ VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends egret_inv_2
