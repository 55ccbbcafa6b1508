fb_divider control timing and ratio check

.include spice/fb_divider.spice

.param f_clk=1150meg
.param clock_edge=100p
.param t_ctl=2.6n                   $ latest control change after the fb_clk edge
.param t_bridge=10p
.param t_reg={t_ctl-60p}            $ the bridge, half the output ramp and the line RC take the rest
.param stop={2040/f_clk}
.param step=5p
.param max_step={1/(58*f_clk)}      $ 58 steps a clock cycle
.csparam f_clk={f_clk}
.csparam t_ctl={t_ctl}
.csparam stop={stop}
.csparam step={step}
.csparam max_step={max_step}
.csparam half={vdd/2}
.csparam supply={vdd}

* SUPPLY
vdd_div vdd_div 0 {vdd}

* DIVIDER
xdut vdd_div 0 clk div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 fb_clk fb_divider

* CLOCK
* Oscillator buffer stand-in: 100 ps edges behind 200 ohm.
vclk clk_source 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {0.5/f_clk-clock_edge} {1/f_clk})
rclk clk_source clk 200

* FB_CLK LOAD
cfb_detector fb_clk 0 5f
cfb_flop fb_clk 0 3f
cfb_route fb_clk 0 15f

* SEQUENCER
* An 8-bit count of fb_clk edges addresses one table per control line. The register
* takes the table entry on each fb_clk edge and shows it t_reg later, so division k
* (fb_clk edge k to k+1) runs at entry k-1 of the table. XSPICE delays default to
* 1 ns, so every one is set here.
vone one 0 {vdd}
ainput [fb_clk one] [fb_edge logic_one] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={t_bridge} fall_delay={t_bridge}

acount0 logic_one fb_edge NULL NULL count0 count0_n counter_bit
acount1 logic_one count0_n NULL NULL count1 count1_n counter_bit
acount2 logic_one count1_n NULL NULL count2 count2_n counter_bit
acount3 logic_one count2_n NULL NULL count3 count3_n counter_bit
acount4 logic_one count3_n NULL NULL count4 count4_n counter_bit
acount5 logic_one count4_n NULL NULL count5 count5_n counter_bit
acount6 logic_one count5_n NULL NULL count6 count6_n counter_bit
acount7 logic_one count6_n NULL NULL count7 count7_n counter_bit
.model counter_bit d_tff clk_delay=20p set_delay=20p reset_delay=20p ic=0
+ rise_delay=10p fall_delay=10p

* RATIO TABLE
* Three warm-up divisions at 10, a walk through every ordered pair of 7 to 13 (repeats
* included), then each ratio from 4 to 31 three times. Entries past the end hold 10.
alut_p0 [count0 count1 count2 count3 count4 count5 count6 count7] next_p0 table_p0
alut_p1 [count0 count1 count2 count3 count4 count5 count6 count7] next_p1 table_p1
alut_p2 [count0 count1 count2 count3 count4 count5 count6 count7] next_p2 table_p2
alut_p3 [count0 count1 count2 count3 count4 count5 count6 count7] next_p3 table_p3
alut_ext0 [count0 count1 count2 count3 count4 count5 count6 count7] next_ext0 table_ext0
alut_ext1 [count0 count1 count2 count3 count4 count5 count6 count7] next_ext1 table_ext1
.model table_p0 d_lut rise_delay=10p fall_delay=10p input_load=1p
+ table_values="0001110111011101100100010001110111011001000111011001100011100011100011100011100011100011100011100011100011100011100011100011100011100011100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000"
.model table_p1 d_lut rise_delay=10p fall_delay=10p input_load=1p
+ table_values="1111000010100000100101000001111101011110101100001001100000011111100000011111100000011111100000011111100000011111100000011111100000011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111"
.model table_p2 d_lut rise_delay=10p fall_delay=10p input_load=1p
+ table_values="0001111101010101111010101011000000001000000100001001111111111111100000000000011111111111100000000000011111111111100000000000011111111111100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000"
.model table_p3 d_lut rise_delay=10p fall_delay=10p input_load=1p
+ table_values="1110111111111111011111111110111111110111111011110110000000000000011111111111111111111111100000000000000000000000011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111"
.model table_ext0 d_lut rise_delay=10p fall_delay=10p input_load=1p
+ table_values="1110111111111111011111111110111111110111111011110110000000000000011111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111111"
.model table_ext1 d_lut rise_delay=10p fall_delay=10p input_load=1p
+ table_values="0000000000000000000000000000000000000000000000000000000000000000000000000000000000000000011111111111111111111111111111111111111111111111100000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000"

* CONTROL REGISTER
* Reset value is ratio 10. The marker toggles with every update through the same
* path, to measure when the lines move.
areg_p0 next_p0 fb_edge NULL NULL set_p0 NULL register_zero
areg_p1 next_p1 fb_edge NULL NULL set_p1 NULL register_one
areg_p2 next_p2 fb_edge NULL NULL set_p2 NULL register_zero
areg_p3 next_p3 fb_edge NULL NULL set_p3 NULL register_one
areg_ext0 next_ext0 fb_edge NULL NULL set_ext0 NULL register_one
areg_ext1 next_ext1 fb_edge NULL NULL set_ext1 NULL register_zero
amarker logic_one fb_edge NULL NULL set_marker NULL marker_bit
.model register_zero d_dff clk_delay={t_reg} set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p
.model register_one d_dff clk_delay={t_reg} set_delay=10p reset_delay=10p ic=1
+ rise_delay=10p fall_delay=10p
.model marker_bit d_tff clk_delay={t_reg} set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p

* CONTROL LINES
* Flop output stand-in: 100 ps ramp behind 1 kohm, 5 fF of route on each line.
aoutput [set_p0 set_p1 set_p2 set_p3 set_ext0 set_ext1 set_marker]
+ [drive_p0 drive_p1 drive_p2 drive_p3 drive_ext0 drive_ext1 drive_marker] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
rp0 drive_p0 div_p0 1k
rp1 drive_p1 div_p1 1k
rp2 drive_p2 div_p2 1k
rp3 drive_p3 div_p3 1k
rext0 drive_ext0 div_ext0 1k
rext1 drive_ext1 div_ext1 1k
rmarker drive_marker marker 1k
cp0 div_p0 0 5f
cp1 div_p1 0 5f
cp2 div_p2 0 5f
cp3 div_p3 0 5f
cext0 div_ext0 0 5f
cext1 div_ext1 0 5f
cmarker marker 0 10f                $ line route and one cell input (4.7 fF on p)

* RATIO ON THE LINES
bratio ratio 0 v=u(v(div_p0)-{vdd/2}) + 2*u(v(div_p1)-{vdd/2}) + 4*u(v(div_p2)-{vdd/2})
+ + 8*u(v(div_p3)-{vdd/2}) + 16*u(v(div_ext1)-{vdd/2})

.control
set num_threads=1
option method=trap
* Start from zero rather than an operating point: the dynamic nodes have no DC path, so
* the solver can spend many minutes looking for one. The warm-up divisions cover the start.
tran $&step $&stop 0 $&max_step uic

compose table values 10 10 10 7 13 13 12 13 11 13 10 13 9 13 8 13 7 12 12 11 12 10 12 9 12 8 12 7 11 11 10 11 9 11 8 11 7 10 10 9 10 8 10 7 9 9 8 9 7 8 8 7 7 4 4 4 5 5 5 6 6 6 7 7 7 8 8 8 9 9 9 10 10 10 11 11 11 12 12 12 13 13 13 14 14 14 15 15 15 16 16 16 17 17 17 18 18 18 19 19 19 20 20 20 21 21 21 22 22 22 23 23 23 24 24 24 25 25 25 26 26 26 27 27 27 28 28 28 29 29 29 30 30 30 31 31 31
let entries = length(table)
let warm = 3
let walk_end = 53
let period = 1 / f_clk
let points = length(time)
let steps = vector(points - 1)

* CROSSINGS
* Crossings come from vector operations, because meas would print a figure line for
* every edge. Each time is interpolated between the two samples around it.
let fb = v(fb_clk)
let fb_above = fb gt half
let fb_rising = (fb_above[1,points-1] - fb_above[0,points-2]) gt 0.5
let fb_count = mean(fb_rising) * (points - 1)
if fb_count < entries + 1
  echo "error: fb_clk rose $&fb_count times where $&entries divisions need one more"
  quit 1
end
let fb_order = sortorder((1 - fb_rising) * 1e9 + steps)

let mark = v(marker)
let mark_above = mark gt half
let mark_moving = abs(mark_above[1,points-1] - mark_above[0,points-2]) gt 0.5
let mark_count = mean(mark_moving) * (points - 1)
if mark_count < entries
  echo "error: the control marker moved $&mark_count times where $&entries are needed"
  quit 1
end
let mark_order = sortorder((1 - mark_moving) * 1e9 + steps)

* A pulse that passes a quarter of the supply and not three quarters is a runt. The
* count starts where the first fb_clk pulse falls, because from uic every node starts at
* 0 V and the output can twitch before the precharged stages have charged.
let fb_falling = (fb_above[0,points-2] - fb_above[1,points-1]) gt 0.5
let fall_order = sortorder((1 - fb_falling) * 1e9 + steps)
let started = steps ge fall_order[0]
let low_rising = (((fb[1,points-1] gt 0.5 * half) - (fb[0,points-2] gt 0.5 * half)) gt 0.5) * started
let high_rising = (((fb[1,points-1] gt 1.5 * half) - (fb[0,points-2] gt 1.5 * half)) gt 0.5) * started
let fb_clk_runts = (mean(low_rising) - mean(high_rising)) * (points - 1)

let clock = v(clk)
let clock_above = clock gt half
let clock_rising = (clock_above[1,points-1] - clock_above[0,points-2]) gt 0.5
if mean(clock_rising) * (points - 1) < 1
  echo "error: the clock never rose"
  quit 1
end
let clock_order = sortorder((1 - clock_rising) * 1e9 + steps)
let i = clock_order[0] + 1
let first_clock = time[i-1] + (half - clock[i-1]) / (clock[i] - clock[i-1]) * (time[i] - time[i-1])

* EDGE TIMES
* The lines still hold the word of division k-1 at fb_clk edge k, since the next
* word arrives t_ctl later.
let lines = v(ratio)
let edges = vector(entries + 2)
let commanded = vector(entries + 2)
let marks = vector(entries + 2)
let k = 1
while k <= entries + 1
  let i = fb_order[k - 1] + 1
  let edges[k] = time[i-1] + (half - fb[i-1]) / (fb[i] - fb[i-1]) * (time[i] - time[i-1])
  let commanded[k - 1] = lines[i]
  let i = mark_order[k - 1] + 1
  let marks[k] = time[i-1] + (half - mark[i-1]) / (mark[i] - mark[i-1]) * (time[i] - time[i-1])
  let k = k + 1
end

* DIVISIONS
* Division k runs from fb_clk edge k to k+1 at table entry k-1. Its cycle count is its
* length in clock periods, since the clock source is exact. The fb_clk delay is taken
* over the walk through 7 to 13, where the modulator works. At ratios 4 and 5 the launch
* edge is also a read edge and the delay shifts by up to 3.3 ps, a constant offset.
let count_errors = 0
let transition_errors = 0
let fixed_errors = 0
let divisions = 0
let control_delay_min = 1
let control_delay_max = 0
let fb_delay_min = 1
let fb_delay_max = 0
let k = warm + 1
while k <= entries
  let ratio = commanded[k]
  let expected = table[k - 1]
  if abs(ratio - expected) > 0.5
    echo "error: the lines held $&ratio in division $&k where the table has $&expected"
    quit 1
  end

  let length_cycles = (edges[k + 1] - edges[k]) * f_clk
  let counted = floor(length_cycles + 0.5)
  if abs(length_cycles - counted) > 0.25
    echo "error: division $&k lasts $&length_cycles clock periods"
    quit 1
  end
  if abs(counted - ratio) > 0.5
    echo "miss: division $&k counted $&counted cycles at ratio $&ratio"
    let count_errors = count_errors + 1
    if k <= walk_end
      let transition_errors = transition_errors + 1
    else
      let fixed_errors = fixed_errors + 1
    end
  end
  let divisions = divisions + 1

  let control_delay = marks[k] - edges[k]
  if control_delay < control_delay_min
    let control_delay_min = control_delay
  end
  if control_delay > control_delay_max
    let control_delay_max = control_delay
  end
  let since_clock = edges[k] - first_clock
  let fb_delay = since_clock - floor(since_clock / period) * period
  if k <= walk_end
    if fb_delay < fb_delay_min
      let fb_delay_min = fb_delay
    end
    if fb_delay > fb_delay_max
      let fb_delay_max = fb_delay
    end
  end
  let k = k + 1
end

* POWER
* Supply of the divider alone over the walk through 7 to 13, time weighted.
let spans = time[1,points-1] - time[0,points-2]
let inside = (time[1,points-1] gt edges[warm + 1]) * (time[1,points-1] lt edges[walk_end + 1])
let supply_current = mean(i(vdd_div)[1,points-1] * spans * inside) / mean(spans * inside)

let control_delay_ns = control_delay_min * 1e9
let control_delay_max_ns = control_delay_max * 1e9
let fb_delay_ps = fb_delay_max * 1e12
let fb_delay_spread_ps = (fb_delay_max - fb_delay_min) * 1e12
let divider_power_mw = -supply_current * supply * 1e3
print count_errors
print divisions
print transition_errors
print fixed_errors
print control_delay_ns
print control_delay_max_ns
print fb_delay_ps
print fb_delay_spread_ps
print fb_clk_runts
print divider_power_mw
quit 0
.endc

.end
