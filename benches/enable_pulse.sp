short enable pulse with cz discharged, then the full search, the found code held in run mode at 10 mA
.param iload=1e-2
.param enable_at=0.6u
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
.include $ROOT/build/rtl/trim_sar.spice
.include $ROOT/benches/trim_sar_logic.spice

.include $ROOT/benches/held_code.inc
.ic v(xcore.xstage2.cz)=0

* clock from the source, enable through a kit cell, the clock stopped after the search
vclock clock_source 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u 18)
* the clock comes from the source with its 5 ns edges and no kit buffer: at slow
* the buffer's LV stages stopped the transients at clock edges (design notes)
rclock clock_source clk 1k
* a 3 us enable pulse aborts the first search, and the second starts 1 us later
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl} {enable_at+3u} {vddl} {enable_at+3.005u} 0
+ {enable_at+4u} 0 {enable_at+4.005u} {vddl})
renable enable_source enable_in 1k
xbenable en enable_in vddl 0 sg13g2_buf_2

.control
set num_threads=1
save v(vout) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* the second search ends at about 12.75 us
tran 1u 13.1u 0 0.3u
* a transient that stopped early prints no figure
let finished = time[length(time) - 1] ge 13.0e-6
if finished
  meas tran readied when v(ready)=0.6 rise=1
  let search_end_us = readied * 1e6
  echo "search_end_us = $&search_end_us"

  * found code
  let last = length(time) - 1
  let bit0 = v(trim0)[last] gt 0.6
  let bit1 = v(trim1)[last] gt 0.6
  let bit2 = v(trim2)[last] gt 0.6
  let bit3 = v(trim3)[last] gt 0.6
  let bit4 = v(trim4)[last] gt 0.6
  let bit5 = v(trim5)[last] gt 0.6
  let code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3 + 16 * bit4 + 32 * bit5
  echo "trim_code = $&code"

  * the code held in run mode, read at each load from an operating point
  alterparam hold = 1
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam code3 = $&bit3
  alterparam code4 = $&bit4
  alterparam code5 = $&bit5
  alterparam iload = 1e-2
  reset
  op
  let error_mV = abs(op1.v(vout) - 1.2) * 1000
  echo "error_mV = $&error_mV"
end
.endc
.end
