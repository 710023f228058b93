* start-up from the supply ramp and enable with the trim logic, shared by the
* whole-circuit deck and the core's own, each of which includes the core first
.param iload=1e-2
.param period=1u
.param clock_delay=0.25u
.param supply_start=0
.include $ROOT/benches/fixture.inc
.include $ROOT/build/rtl/trim_sar.spice
.include $ROOT/benches/trim_sar_logic.spice

* the supply ramps up in the first microsecond, enable follows once the bias cell has started
.param enable_at=2.6u
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_logic

* clock from the source, enable through a kit cell
* the clock stops after a fixed count of pulses, well after the search has
* ended, since the logic then only holds its code and every edge costs time steps
vclock clock_source 0 pulse(0 {vddl} {clock_delay} 5n 5n {period/2-5n} {period} 16)
* the clock comes from the source with its 5 ns edges and no kit buffer: at slow
* the buffer's LV stages stopped the transients at clock edges (design notes)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(vin) v(clk) v(en) v(ready) v(xcore.xota.a) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 1u 250u 0 0.3u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 249e-6
if finished

  * bias cell start-up, timed from the start of the supply ramp
  meas tran bias_up when v(xcore.xota.a)=v(vin)-0.4 cross=1

  * search length in clock cycles
  meas tran enabled when v(en)=0.6 rise=1
  meas tran readied when v(ready)=0.6 rise=1
  meas tran first_edge when v(clk)=0.6 rise=1
  let clock_period = 1u
  let search_cycles = floor((readied - first_edge) / clock_period) - floor((enabled - first_edge) / clock_period)
  echo "search_cycles = $&search_cycles"

  * final value and settling
  meas tran final avg v(vout) from=240u to=250u
  let outside = (abs(v(vout) - final) gt 0.005) * time
  let settle_us = (vecmax(outside) - enabled) * 1e6
  if settle_us lt 0
    let settle_us = 0
  end
  let error_mV = abs(final - 1.2) * 1000
  let bias_start_us = bias_up * 1e6
  echo "settle_us = $&settle_us"
  echo "error_mV = $&error_mV"
  echo "bias_start_us = $&bias_start_us"

  * found code
  let code = 0
  let code = code + (v(trim0)[length(time)-1] gt 0.6) * 1
  let code = code + (v(trim1)[length(time)-1] gt 0.6) * 2
  let code = code + (v(trim2)[length(time)-1] gt 0.6) * 4
  let code = code + (v(trim3)[length(time)-1] gt 0.6) * 8
  let code = code + (v(trim4)[length(time)-1] gt 0.6) * 16
  let code = code + (v(trim5)[length(time)-1] gt 0.6) * 32
  echo "trim_code = $&code"
  * lag tail after the loop closes, fitted as one exponential through three
  * equally spaced averages
  meas tran tail1 avg v(vout) from=140u to=150u
  meas tran tail2 avg v(vout) from=190u to=200u
  meas tran tail3 avg v(vout) from=240u to=250u
  * a tail below 10 uV a step, or one that does not fall monotonically, is
  * below what the fit resolves, and the larger step stands for it
  let step1 = tail1 - tail2
  let step2 = tail2 - tail3
  let settled = tail3
  let tail_mV = abs(step1) * 1000
  if abs(step2) gt abs(step1)
    let tail_mV = abs(step2) * 1000
  end
  let settling = 1
  if step1 * step2 gt 0 and abs(step2) lt 0.9 * abs(step1)
    let ratio = step2 / step1
    let tail_tau_us = 50 / ln(1 / ratio)
    let settled = tail3 - step2 * ratio / (1 - ratio)
    let tail_mV = abs(tail3 - settled) * 1000
    echo "tail_tau_us = $&tail_tau_us"
  end
  * a tail that grows or holds its step is not settling, and prints nothing
  if step1 * step2 gt 0 and abs(step2) ge 0.9 * abs(step1) and abs(step2) gt 1e-5
    let settling = 0
  end
  if settling
    let settled_error_mV = abs(settled - 1.2) * 1000
    echo "tail_mV = $&tail_mV"
    echo "settled_error_mV = $&settled_error_mV"
  end
  meas tran peak max v(vout) from=10u to=250u
  let overshoot_mV = (peak - final) * 1000
  echo "overshoot_mV = $&overshoot_mV"

  * waveform for the datasheet
  let trim_code = (v(trim0) gt 0.6) + 2 * (v(trim1) gt 0.6) + 4 * (v(trim2) gt 0.6) + 8 * (v(trim3) gt 0.6) + 16 * (v(trim4) gt 0.6) + 32 * (v(trim5) gt 0.6)
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vout) trim_code v(en) v(ready)
end
.endc
