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

* Gear, not trap: with trap the output currents alternate by about 11% from one 2 ns step to the next (ff), and
* drift for microseconds after a 1 ns ramp, which read as a late start. The method is set here because reset
* drops an option set in the control section.
.options method=gear

.control
set num_threads=1

* ENABLE WITH THE SUPPLY UP
* Start time runs from the end of the ramp or enable to the last time an output crosses 90% of its final
* value. It is negative where the output is up before the supply has finished rising.
tran 1n 4u 0 2n
meas tran final find i(vpump) at=4u
meas tran final_vco find i(vvco) at=4u
meas tran r1_volts find v(r1) at=4u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let en_start_us = (settled - 1u) * 1e6
let en_vco_start_us = (settled_vco - 1u) * 1e6
let ibias_pump_ua = final * 1e6
let ibias_vco_ua = final_vco * 1e6
let ibias_r1_mv = final * r1_volts / 1u * 1e3
print en_start_us en_vco_start_us ibias_pump_ua ibias_vco_ua ibias_r1_mv
set en_start = "$&en_start_us"
set en_vco_start = "$&en_vco_start_us"
set en_pump = "$&ibias_pump_ua"
set en_vco = "$&ibias_vco_ua"

* SUPPLY RAMPS OF 1 NS
alterparam en_at=1f
alterparam level=1.71
alterparam ramp=1n
reset
tran 2n 3.001u 0 2n
meas tran final find i(vpump) at=3.001u
meas tran final_vco find i(vvco) at=3.001u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let start = (settled - 1n) * 1e6
let start_vco = (settled_vco - 1n) * 1e6
let pump = final * 1e6
let vco = final_vco * 1e6
set fast_low_start = "$&start"
set fast_low_vco_start = "$&start_vco"
set fast_low_pump = "$&pump"
set fast_low_vco = "$&vco"
alterparam level=1.89
reset
tran 2n 3.001u 0 2n
meas tran final find i(vpump) at=3.001u
meas tran final_vco find i(vvco) at=3.001u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let start = (settled - 1n) * 1e6
let start_vco = (settled_vco - 1n) * 1e6
let pump = final * 1e6
let vco = final_vco * 1e6
set fast_high_start = "$&start"
set fast_high_vco_start = "$&start_vco"
set fast_high_pump = "$&pump"
set fast_high_vco = "$&vco"

* SUPPLY RAMPS OF 10 US
alterparam level=1.71
alterparam ramp=10u
reset
tran 10n 13u 0 10n
meas tran final find i(vpump) at=13u
meas tran final_vco find i(vvco) at=13u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let start = (settled - 10u) * 1e6
let start_vco = (settled_vco - 10u) * 1e6
let pump = final * 1e6
let vco = final_vco * 1e6
set medium_low_start = "$&start"
set medium_low_vco_start = "$&start_vco"
set medium_low_pump = "$&pump"
set medium_low_vco = "$&vco"
alterparam level=1.89
reset
tran 10n 13u 0 10n
meas tran final find i(vpump) at=13u
meas tran final_vco find i(vvco) at=13u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let start = (settled - 10u) * 1e6
let start_vco = (settled_vco - 10u) * 1e6
let pump = final * 1e6
let vco = final_vco * 1e6
set medium_high_start = "$&start"
set medium_high_vco_start = "$&start_vco"
set medium_high_pump = "$&pump"
set medium_high_vco = "$&vco"

* SUPPLY RAMPS OF 100 US
alterparam level=1.71
alterparam ramp=100u
reset
tran 20n 103u 0 20n
meas tran final find i(vpump) at=103u
meas tran final_vco find i(vvco) at=103u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let start = (settled - 100u) * 1e6
let start_vco = (settled_vco - 100u) * 1e6
let pump = final * 1e6
let vco = final_vco * 1e6
set slow_low_start = "$&start"
set slow_low_vco_start = "$&start_vco"
set slow_low_pump = "$&pump"
set slow_low_vco = "$&vco"
alterparam level=1.89
reset
tran 20n 103u 0 20n
meas tran final find i(vpump) at=103u
meas tran final_vco find i(vvco) at=103u
let threshold = 0.9 * final
let threshold_vco = 0.9 * final_vco
meas tran settled when i(vpump)=$&threshold cross=LAST
meas tran settled_vco when i(vvco)=$&threshold_vco cross=LAST
let start = (settled - 100u) * 1e6
let start_vco = (settled_vco - 100u) * 1e6
let pump = final * 1e6
let vco = final_vco * 1e6
set slow_high_start = "$&start"
set slow_high_vco_start = "$&start_vco"
set slow_high_pump = "$&pump"
set slow_high_vco = "$&vco"

* FIGURES
* compose reads its values as expressions, so each is bracketed to keep a minus sign from joining two.
compose starts values ($en_start) ($fast_low_start) ($fast_high_start) ($medium_low_start) ($medium_high_start)
+ ($slow_low_start) ($slow_high_start)
compose vco_starts values ($en_vco_start) ($fast_low_vco_start) ($fast_high_vco_start) ($medium_low_vco_start)
+ ($medium_high_vco_start) ($slow_low_vco_start) ($slow_high_vco_start)
compose finals values ($en_pump) ($fast_low_pump) ($fast_high_pump) ($medium_low_pump) ($medium_high_pump)
+ ($slow_low_pump) ($slow_high_pump)
compose vco_finals values ($en_vco) ($fast_low_vco) ($fast_high_vco) ($medium_low_vco) ($medium_high_vco)
+ ($slow_low_vco) ($slow_high_vco)
let pump_start_max_us = vecmax(starts)
let vco_start_max_us = vecmax(vco_starts)
let pump_min_ua = vecmin(finals)
let vco_min_ua = vecmin(vco_finals)
let start_max_us = vecmax(starts)
if vco_start_max_us > start_max_us
  let start_max_us = vco_start_max_us
end
* An output that ends under 1 uA has not started, and its crossing of 90% of that says nothing.
if (pump_min_ua < 1) | (vco_min_ua < 1)
  echo "note: an output of bias_ref ends under 1 uA, so it counts as not started"
  let start_max_us = 1000
end
echo "fast_low_start_us = $fast_low_start"
echo "fast_high_start_us = $fast_high_start"
echo "medium_low_start_us = $medium_low_start"
echo "medium_high_start_us = $medium_high_start"
echo "slow_low_start_us = $slow_low_start"
echo "slow_high_start_us = $slow_high_start"
echo "fast_low_vco_start_us = $fast_low_vco_start"
echo "fast_high_vco_start_us = $fast_high_vco_start"
echo "medium_low_vco_start_us = $medium_low_vco_start"
echo "medium_high_vco_start_us = $medium_high_vco_start"
echo "slow_low_vco_start_us = $slow_low_vco_start"
echo "slow_high_vco_start_us = $slow_high_vco_start"
echo "fast_low_pump_ua = $fast_low_pump"
echo "fast_high_pump_ua = $fast_high_pump"
echo "medium_low_pump_ua = $medium_low_pump"
echo "medium_high_pump_ua = $medium_high_pump"
echo "slow_low_pump_ua = $slow_low_pump"
echo "slow_high_pump_ua = $slow_high_pump"
print pump_start_max_us vco_start_max_us pump_min_ua vco_min_ua start_max_us
.endc
.end
