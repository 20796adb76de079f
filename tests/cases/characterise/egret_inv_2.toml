# Test fixture (tests/test_characterise.py, tests/test_verilog.py): an inverter's cell.toml.
name = "egret_inv_2"
kind = "logic"
kit_counterpart = "sg13g2_inv_2"
drive = 2
footprint = "egret_inv_2"
ports = ["A", "Y", "VDD", "VSS"]

[pins.A]
direction = "input"

[pins.Y]
direction = "output"
function = "!A"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
