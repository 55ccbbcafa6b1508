charge_pump bias from power-up, against its operating point, idle with vctrl held at vmid

.param level={vdd} ramp=1n en_at=0

* SUPPLY AND CONTROLS
* The operating point takes the dc values; the transients ramp every source from 0 V. upb and dnb
* rise with the supply, so the pump is idle, and the enables rise with it or at en_at.
vdd vdd 0 dc {level} pwl(0 0 {ramp} {level})
vupb upb 0 dc {level} pwl(0 0 {ramp} {level})
vdnb dnb 0 dc {level} pwl(0 0 {ramp} {level})
ven pump_en 0 dc {level} pwl(0 0 {en_at} 0 {en_at + ramp} {level})
vbias_en bias_en 0 dc {level} pwl(0 0 {en_at} 0 {en_at + ramp} {level})
vup up 0 0
vdn dn 0 0
vhold vctrl 0 0.85

* BLOCKS
xbias vdd 0 bias_en ibias_pump ibias_vco bias_ref
vpump ibias_pump pump_in 0
xpump vdd 0 up upb dn dnb pump_en pump_in vctrl charge_pump
xvco_in ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4
cw_pump ibias_pump 0 5f
cw_vco ibias_vco 0 8f

* Gear, because trap leaves the long devices' currents alternating and drifting after a 1 ns ramp. The method
* is set here because reset drops an option set in the control section.
.options method=gear

.control
set num_threads=1

* OPERATING POINT
op
let op_bias_ua = i(vpump) * 1e6
let op_offset_ua = -i(vhold) * 1e6
let op_vcas_v = v(xpump.vcas)
print op_bias_ua op_offset_ua op_vcas_v
set op_bias = "$&op_bias_ua"

* POWER-UP
* Every node starts at 0 V, and the pump's bias current from bias_ref is read 10 us after the ramp or enable.
tran 2n 10.001u 0 2n uic
meas tran fast_bias find i(vpump) at=10.001u
meas tran fast_vcas_v find v(xpump.vcas) at=10.001u
let fast_bias_ua = fast_bias * 1e6
set fast = "$&fast_bias_ua"
alterparam ramp=10u
reset
tran 20n 20u 0 20n uic
meas tran slow_bias find i(vpump) at=20u
meas tran slow_vcas_v find v(xpump.vcas) at=20u
let slow_bias_ua = slow_bias * 1e6
set slow = "$&slow_bias_ua"
alterparam ramp=1n
alterparam en_at=1u
reset
tran 2n 11u 0 2n uic
meas tran late_bias find i(vpump) at=11u
meas tran late_vcas_v find v(xpump.vcas) at=11u
let late_bias_ua = late_bias * 1e6
set late = "$&late_bias_ua"

* FIGURES
* Each start is taken as a share of the operating point's current, or the inverse where it is larger, so
* an operating point that lands in a false state fails as well. The figure is the smallest share.
compose starts values ($fast) ($slow) ($late)
let shares = starts / $op_bias
let start_ratio = vecmin((shares + 1 / shares - abs(shares - 1 / shares)) / 2)
echo "fast_bias_ua = $fast"
echo "slow_bias_ua = $slow"
echo "late_bias_ua = $late"
print start_ratio
.endc
.end
