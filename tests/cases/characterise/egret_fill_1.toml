name = "egret_fill_1"
kind = "filler"
kit_counterpart = "sg13g2_fill_1"
sites = 1
footprint = "egret_fill_1"
ports = ["VDD", "VSS"]

[pins.VDD]
direction = "inout"
use = "power"

[pins.VSS]
direction = "inout"
use = "ground"
