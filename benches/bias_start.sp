bias_ref start-up from supply ramps and from enable, with the pump's and the V-to-I's input diodes as loads

.param level={vdd} ramp=100p en_at=1u

* SUPPLY AND ENABLE
* The first run holds the supply at the corner's level and raises en at 1 us. The others ramp the supply
* from zero with en tied to it.
vdd vdd 0 pwl(0 0 {ramp} {level})
ven en_source 0 pwl(0 0 {en_at} 0 {en_at + ramp} {level})
ren en_source en 50

* BIAS AND LOADS
xbias vdd 0 en ibias_pump ibias_vco bias_ref
vpump ibias_pump pump_in 0
xpump_in pump_in pump_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 m=4 mult=4
vvco ibias_vco vco_in 0
xvco_in vco_in vco_in 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4
cw_pump pump_in 0 5f
cw_vco vco_in 0 8f

* R1 OF THE FILTER
xr1 r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=64
ir1 0 r1 1u

.control
set num_threads=1
option method=trap

* ENABLE WITH THE SUPPLY UP
tran 1n 4u 0 2n
meas tran final find i(vpump) at=4u
meas tran final_vco find i(vvco) at=4u
meas tran r1_volts find v(r1) at=4u
let threshold = 0.9 * final
meas tran settled when i(vpump)=$&threshold cross=LAST
let en_start_us = (settled - 1u) * 1e6
let ibias_pump_ua = final * 1e6
let ibias_vco_ua = final_vco * 1e6
let ibias_r1_mv = final * r1_volts / 1u * 1e3
print en_start_us ibias_pump_ua ibias_vco_ua ibias_r1_mv
set en_start = "$&en_start_us"
set en_pump = "$&ibias_pump_ua"

* SUPPLY RAMPS
* Start time runs from the end of the ramp to the last time the pump bias crosses 90% of its final value.
* It is negative where the bias is up before the supply has finished rising.
alterparam en_at=1f
alterparam level=1.71
alterparam ramp=1n
reset
tran 2n 3.001u 0 2n
meas tran final find i(vpump) at=3.001u
let threshold = 0.9 * final
meas tran settled when i(vpump)=$&threshold cross=LAST
let start = (settled - 1n) * 1e6
let pump = final * 1e6
set fast_low_start = "$&start"
set fast_low_pump = "$&pump"
alterparam level=1.89
alterparam ramp=1n
reset
tran 2n 3.001u 0 2n
meas tran final find i(vpump) at=3.001u
let threshold = 0.9 * final
meas tran settled when i(vpump)=$&threshold cross=LAST
let start = (settled - 1n) * 1e6
let pump = final * 1e6
set fast_high_start = "$&start"
set fast_high_pump = "$&pump"
alterparam level=1.71
alterparam ramp=100u
reset
tran 20n 103u 0 20n
meas tran final find i(vpump) at=103u
let threshold = 0.9 * final
meas tran settled when i(vpump)=$&threshold cross=LAST
let start = (settled - 100u) * 1e6
let pump = final * 1e6
set slow_low_start = "$&start"
set slow_low_pump = "$&pump"
alterparam level=1.89
alterparam ramp=100u
reset
tran 20n 103u 0 20n
meas tran final find i(vpump) at=103u
let threshold = 0.9 * final
meas tran settled when i(vpump)=$&threshold cross=LAST
let start = (settled - 100u) * 1e6
let pump = final * 1e6
set slow_high_start = "$&start"
set slow_high_pump = "$&pump"

* FIGURES
* compose reads its values as expressions, so each is bracketed to keep a minus sign from joining two.
compose starts values ($fast_low_start) ($fast_high_start) ($slow_low_start) ($slow_high_start) ($en_start)
compose finals values ($fast_low_pump) ($fast_high_pump) ($slow_low_pump) ($slow_high_pump) ($en_pump)
let start_max_us = vecmax(starts)
let pump_min_ua = vecmin(finals)
echo "fast_low_start_us = $fast_low_start"
echo "fast_high_start_us = $fast_high_start"
echo "slow_low_start_us = $slow_low_start"
echo "slow_high_start_us = $slow_high_start"
echo "fast_low_pump_ua = $fast_low_pump"
echo "fast_high_pump_ua = $fast_high_pump"
echo "slow_low_pump_ua = $slow_low_pump"
echo "slow_high_pump_ua = $slow_high_pump"
print start_max_us pump_min_ua
.endc
.end
