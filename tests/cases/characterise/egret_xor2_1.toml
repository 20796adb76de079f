name = "egret_xor2_1"
kind = "logic"
kit_counterpart = "sg13g2_xor2_1"
drive = 1
sites = 10
footprint = "egret_xor2_1"
ports = ["X", "A", "B", "VDD", "VSS"]

[pins.X]
direction = "output"
function = "A^B"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
