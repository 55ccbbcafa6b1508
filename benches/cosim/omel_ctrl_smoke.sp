omel_ctrl co-simulation smoke test

* Run from the project root after compiling the wrapper with n_int 10, n_frac 19661, band 8
* and a release at 203 ns into build/logic/omel_ctrl_cosim.vvp. Keep that path in lower
* case, because ngspice lowers the case of sim_args. When Icarus finds no file, ngspice
* waits forever instead of failing, so check that the file exists before the run.

.param vdd=1.8
.param period=10n
.param edge=100p
.param lag=1.5n                     $ feedback behind the reference, as in lock
.param reset_rise=23n
.param release=203n                 $ the wrapper's RELEASE_PS, between clock edges
.param first_sample=213.5n          $ mid low phase of the feedback after the release
.param samples=180
.param step=20p
.csparam period={period}
.csparam release={release}
.csparam first_sample={first_sample}
.csparam samples={samples}
.csparam step={step}

* BRIDGE AND LOGIC DELAYS
* Clock insertion, clock to output and output slew. The test replaces the first two with the
* routed figures at tt from omel/control_delays.json.
.param t_insert=200p
.param t_clock_to_q=400p
.param t_slew=100p
.csparam expected_release={release + t_clock_to_q + t_slew / 2}

* CLOCKS AND RESET
vref ref_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rref ref_source ref_clk 50
vfb fb_source 0 pulse(0 {vdd} {lag} {edge} {edge} {period/2-edge} {period})
rfb fb_source fb_clk 50
vreset reset_source 0 pwl(0 0 {reset_rise} 0 {reset_rise+edge} {vdd})
rreset reset_source rst_n 50
* input pin of a clock buffer and 20 um of route
cref_clk ref_clk 0 4f
cfb_clk fb_clk 0 4f
crst_n rst_n 0 4f

* LOGIC
* One threshold on every input, so a clock never passes through X.
ainput [rst_n ref_clk fb_clk] [d_rst_n d_ref_clk d_fb_clk] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay={t_insert} fall_delay={t_insert}

alogic [d_rst_n d_ref_clk d_fb_clk]
+ [d_bias_en d_pfd_rst d_pump_en d_preset d_gate_en d_band4 d_band3 d_band2 d_band1 d_band0
+ d_ext1 d_ext0 d_p3 d_p2 d_p1 d_p0] control
.model control d_cosim simulation="ivlng" sim_args=["build/logic/omel_ctrl_cosim.vvp"]
+ delay={t_clock_to_q}

aoutput [d_bias_en d_pfd_rst d_pump_en d_preset d_gate_en d_band4 d_band3 d_band2 d_band1 d_band0
+ d_ext1 d_ext0 d_p3 d_p2 d_p1 d_p0]
+ [bias_en pfd_rst pump_en preset gate_en band4 band3 band2 band1 band0 ext1 ext0 p3 p2 p1 p0]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={t_slew} t_fall={t_slew}

* LOADS
* Gate of one kit buffer and 30 um of route on each line.
cbias_en bias_en 0 5f
cpfd_rst pfd_rst 0 5f
cpump_en pump_en 0 5f
cpreset preset 0 5f
cgate_en gate_en 0 5f
cband4 band4 0 5f
cband3 band3 0 5f
cband2 band2 0 5f
cband1 band1 0 5f
cband0 band0 0 5f
cp0 p0 0 8f
cp1 p1 0 8f
cp2 p2 0 8f
cp3 p3 0 8f
cext0 ext0 0 5f
cext1 ext1 0 5f

* DECODE
bratio ratio 0 v=u(v(p0)-vdd/2) + 2*u(v(p1)-vdd/2) + 4*u(v(p2)-vdd/2) + 8*u(v(p3)-vdd/2)
+ + 16*u(v(ext1)-vdd/2)
bband band 0 v=u(v(band0)-vdd/2) + 2*u(v(band1)-vdd/2) + 4*u(v(band2)-vdd/2) + 8*u(v(band3)-vdd/2)
+ + 16*u(v(band4)-vdd/2)
* 1 while every line sits within 10% of a rail, so an X or Z on any of them shows
bknown known 0 v=u(abs(v(p0)-vdd/2)-0.4*vdd) * u(abs(v(p1)-vdd/2)-0.4*vdd)
+ * u(abs(v(p2)-vdd/2)-0.4*vdd) * u(abs(v(p3)-vdd/2)-0.4*vdd)
+ * u(abs(v(ext0)-vdd/2)-0.4*vdd) * u(abs(v(ext1)-vdd/2)-0.4*vdd)
+ * u(abs(v(band0)-vdd/2)-0.4*vdd) * u(abs(v(band1)-vdd/2)-0.4*vdd)
+ * u(abs(v(band2)-vdd/2)-0.4*vdd) * u(abs(v(band3)-vdd/2)-0.4*vdd)
+ * u(abs(v(band4)-vdd/2)-0.4*vdd) * u(abs(v(bias_en)-vdd/2)-0.4*vdd)
+ * u(abs(v(pfd_rst)-vdd/2)-0.4*vdd) * u(abs(v(pump_en)-vdd/2)-0.4*vdd)
+ * u(abs(v(preset)-vdd/2)-0.4*vdd) * u(abs(v(gate_en)-vdd/2)-0.4*vdd)
* 1 while the loop is closed and the outputs run: bias on, preset off, pump on, detector free
bclosed closed 0 v=u(v(bias_en)-vdd/2) * u(vdd/2-v(preset)) * u(v(pump_en)-vdd/2)
+ * u(vdd/2-v(pfd_rst)) * u(v(gate_en)-vdd/2)
* 1 while the pump is held off for the free run
bheld held 0 v=u(v(pfd_rst)-vdd/2) * u(vdd/2-v(pump_en))
bext0 ext0_error 0 v=abs(u(v(ext0)-vdd/2) - u(v(ratio)-7.5))

.control
set num_threads=1
option method=trap
tran $&step 2.1u 0 $&step
linearize v(ratio) v(band) v(known) v(closed) v(held) v(ext0_error) v(pump_en) v(pfd_rst)
meas tran pump_en_release when v(pump_en)=0.9 rise=1
meas tran pfd_rst_release when v(pfd_rst)=0.9 fall=1

* Held before the release, from just after reset to the last feedback edge before it
let held_count = 0
let index = floor(50n / step)
let stop_index = floor(release / step) - 5
while index < stop_index
  let held_count = held_count + (v(held)[index] lt 0.5)
  let index = index + 10
end
echo "held_errors = $&held_count"

* Sample mid low phase of the feedback, one cycle apart. Each value is reset first, so an
* index that cannot be read leaves -1 behind and stops the run.
let count = 0
let total = 0
let closed_errors = 0
let band_errors = 0
while count < samples
  let index = floor((first_sample + count * period) / step + 0.5)
  let value = -1
  let known_now = -1
  let ext0_now = -1
  let value = v(ratio)[index]
  let known_now = v(known)[index]
  let ext0_now = v(ext0_error)[index]
  if known_now < 0.5
    echo "error: an output line is unknown or missing in sample $&count"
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
  let closed_errors = closed_errors + (v(closed)[index] lt 0.5)
  let band_errors = band_errors + (abs(v(band)[index] - 8) gt 0.5)
  let total = total + value
  let count = count + 1
end

let mean_ratio = total / samples
let pump_en_late = pump_en_release - expected_release
let pfd_rst_late = pfd_rst_release - expected_release
print mean_ratio
echo "closed_errors = $&closed_errors"
echo "band_errors = $&band_errors"
print pump_en_late
print pfd_rst_late
quit 0
.endc

.end
