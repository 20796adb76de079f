name = "egret_inv_2"
kind = "logic"
kit_counterpart = "sg13g2_inv_2"
drive = 2
sites = 5
footprint = "egret_inv_2"
ports = ["Y", "A", "VDD", "VSS"]

[pins.Y]
direction = "output"
function = "!A"

[pins.A]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
