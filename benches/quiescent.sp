quiescent current and clock ripple at no load after the search, output started at 1.2 V
.param iload=0
.param enable_at=2.6u
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
.include $ROOT/build/rtl/trim_sar.spice
.include $ROOT/benches/trim_sar_logic.spice

xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_logic
.ic v(vout)=1.2 v(esr)=1.2

* clock from the source, enable through a kit cell, the 1 mhz clock running through the window
* it pauses between the search and the window only to save time steps, since
* after the search it reaches nothing but the gates that cal holds closed
vclock clock_search 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u 14)
vclockw clock_source clock_search pulse(0 {vddl} 440.25u 5n 5n 495n 1u 60)
* the clock comes from the source with its 5 ns edges and no kit buffer: at slow
* the buffer's LV stages stopped the transients at clock edges (design notes)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(ready) i(vsupply) i(vlogic)
tran 1u 500u 0 0.3u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 499e-6
if finished
  meas tran readied when v(ready)=0.6 rise=1

  * window well after the loop closes
  meas tran supply_current avg i(vsupply) from=450u to=500u
  meas tran logic_current avg i(vlogic) from=450u to=500u
  meas tran window_high max v(vout) from=450u to=500u
  meas tran window_low min v(vout) from=450u to=500u
  * the output still settles by a fraction of a millivolt in the window, and
  * the current into the output capacitor that this takes is not quiescent
  meas tran window_start avg v(vout) from=450u to=451u
  meas tran window_end avg v(vout) from=499u to=500u
  let cout_current = 1e-6 * (window_end - window_start) / 49e-6
  let iq_uA = -(supply_current + logic_current + cout_current) * 1e6
  let vout_span_mV = (window_high - window_low) * 1000
  echo "iq_uA = $&iq_uA"
  echo "vout_span_mV = $&vout_span_mV"

  * ripple at the clock over the last ten cycles, with the settling drift removed
  meas tran early avg v(vout) from=490u to=495u
  meas tran late avg v(vout) from=495u to=500u
  let slope = (late - early) / 5e-6
  let detrended = v(vout) - slope * (time - 495e-6)
  meas tran ripple_high max detrended from=490u to=500u
  meas tran ripple_low min detrended from=490u to=500u
  let ripple_uV = (ripple_high - ripple_low) * 1e6
  echo "ripple_uV = $&ripple_uV"
end
.endc
.end
