mash11 co-simulation smoke test

* Run from the project root after compiling the wrapper with n_int 10 and n_frac 19661
* into build/logic/mash11_cosim.vvp. Keep that path in lower case, because ngspice
* lowers the case of sim_args. When Icarus finds no file, ngspice waits forever
* instead of failing, so check that the file exists before the run.

.param vdd=1.8
.param period=10n
.param edge=100p
.param release=27n                  $ in a low phase of the clock
.param first_sample=37n             $ mid low phase after the first edge that follows release
.param samples=200
.param step=20p
.csparam period={period}
.csparam first_sample={first_sample}
.csparam samples={samples}
.csparam step={step}

* BRIDGE AND LOGIC DELAYS
* Stand-ins for the routed figures: clock insertion, clock to Q, output slew.
.param t_insert=200p
.param t_clock_to_q=400p
.param t_slew=100p

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clock_source fb_clk 50
vreset reset_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rreset reset_source rst_n 50
* input pin of a clock buffer and 20 um of route
cfb_clk fb_clk 0 4f
crst_n rst_n 0 4f

* LOGIC
* One threshold, so the bridge never passes through X. Verilog counts both 0 to X and
* X to 1 as rising edges, and with a band between in_low and in_high the modulator
* stepped twice on every fb_clk edge.
ainput [rst_n fb_clk] [d_rst_n d_fb_clk] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={t_insert} fall_delay={t_insert}

alogic [d_rst_n d_fb_clk] [d_ext1 d_ext0 d_p3 d_p2 d_p1 d_p0] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["build/logic/mash11_cosim.vvp"]
+ delay={t_clock_to_q}

aoutput [d_ext1 d_ext0 d_p3 d_p2 d_p1 d_p0] [ext1 ext0 p3 p2 p1 p0] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={t_slew} t_fall={t_slew}

* DIVIDER INPUT LOAD
* Gate of one tspc23 control input (4.7 fF) and 30 um of route on each line.
cp0 p0 0 8f
cp1 p1 0 8f
cp2 p2 0 8f
cp3 p3 0 8f
cext0 ext0 0 5f
cext1 ext1 0 5f

* DECODE
bratio ratio 0 v=u(v(p0)-vdd/2) + 2*u(v(p1)-vdd/2) + 4*u(v(p2)-vdd/2) + 8*u(v(p3)-vdd/2)
+ + 16*u(v(ext1)-vdd/2)
* 1 while every line sits within 10% of a rail, so an X or Z on any of them shows
bknown known 0 v=u(abs(v(p0)-vdd/2)-0.4*vdd) * u(abs(v(p1)-vdd/2)-0.4*vdd)
+ * u(abs(v(p2)-vdd/2)-0.4*vdd) * u(abs(v(p3)-vdd/2)-0.4*vdd)
+ * u(abs(v(ext0)-vdd/2)-0.4*vdd) * u(abs(v(ext1)-vdd/2)-0.4*vdd)
* ext0 must agree with N >= 8
bext0 ext0_error 0 v=abs(u(v(ext0)-vdd/2) - u(v(ratio)-7.5))

.control
set num_threads=1
option method=trap
tran $&step 2.1u 0 $&step
linearize v(ratio) v(known) v(ext0_error)

* Sample mid low phase, one cycle apart. Each value is reset first, so an index that
* cannot be read leaves -1 behind and stops the run.
let count = 0
let total = 0
while count < samples
  let index = floor((first_sample + count * period) / step + 0.5)
  let value = -1
  let known_now = -1
  let ext0_now = -1
  let value = v(ratio)[index]
  let known_now = v(known)[index]
  let ext0_now = v(ext0_error)[index]
  if known_now < 0.5
    echo "error: a divider control line is unknown or missing in sample $&count"
    quit 1
  end
  if ext0_now > 0.5
    echo "error: div_ext[0] disagrees with the ratio in sample $&count"
    quit 1
  end
  if value < 4
    echo "error: no ratio read in sample $&count"
    quit 1
  end
  let total = total + value
  let count = count + 1
end

let mean_ratio = total / samples
print mean_ratio
quit 0
.endc

.end
