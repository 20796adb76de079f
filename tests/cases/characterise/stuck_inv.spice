* Test fixture (tests/test_characterise.py): a broken "inverter" whose output is held at VDD by a resistor
* and never switches, so that its delay measurements fail.
.subckt egret_inv_2 A Y VDD VSS
R0 Y VDD 100
C0 A VSS 5f
.ends egret_inv_2
