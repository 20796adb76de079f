name = "egret_fa_1"
kind = "logic"
kit_counterpart = ""
drive = 1
sites = 24
footprint = "egret_fa_1"
ports = ["S", "CO", "A", "B", "CI", "VDD", "VSS"]

[pins.S]
direction = "output"
function = "A^B^CI"

[pins.CO]
direction = "output"
function = "(A&B)|(CI&(A|B))"

[pins.A]
direction = "input"

[pins.B]
direction = "input"

[pins.CI]
direction = "input"

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
