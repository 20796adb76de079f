* supply_egret_fill_1: current drawn from VDD by egret_fill_1 with every port at its rail, in pA.
* The cell holds no device, so it must draw none (spec row supply_egret_fill_1: -1 pA to 1 pA).
Vdd vdd 0 {vdd}
Xdut vdd 0 egret_fill_1
.control
op
let idd_pa = -i(Vdd) * 1e12
echo "idd_pa = $&idd_pa"
.endc
.end
