* supply_egret_tapcap: current drawn from VDD by egret_tapcap with every port at its rail, in pA.
* The cell holds no device, so it must draw none (spec row supply_egret_tapcap: -1 pA to 1 pA).
Vdd vdd 0 {vdd}
Xdut vdd 0 egret_tapcap
.control
op
let idd_pa = -i(Vdd) * 1e12
echo "idd_pa = $&idd_pa"
.endc
.end
