* the trim logic in co-simulation around the regulator model
* the run deck sets vdd, vddl, iload and enable_at, and gives ldo_trim, the
* model card with its offset and trim parameters

* supplies, reference and load
vsupply vin 0 {vdd}
vlogic logic 0 {vddl}
rlogic logic vddl 1
clogic vddl 0 1n
vreference reference 0 0.6
rreference reference ref 1k
bload vout 0 i = {iload} * tanh(v(vout) / 0.05)

* regulator model
nldo vin vddl 0 ref vout cal rst half trim5 trim4 trim3 trim2 trim1 trim0 out1 vrep dout ldo_trim

* clock and enable with real edges
vclock clock_source 0 pulse(0 {vddl} 0.25u 5n 5n 495n 1u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at+5n} {vddl})
renable enable_source en 1k

* input bridges
* the inputs come from sources, and dout only reaches the latch below, so
* equal thresholds pass no unknown into the rtl and cannot flip between Newton iterations.
* A crossing is seen at the first time point past it, at the latest on the ramp's end,
* and 4 ns of delay keep every event that follows clear of that breakpoint. With 1 ps,
* an event landing a picosecond after the breakpoint hung or stopped the transient.
abridge_in [%vd(clk 0) %vd(en 0) %vd(dout 0)] [clk_d en_d decision_d] bridge_in
.model bridge_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=4n fall_delay=4n

* comparator clock gated by cal
aclock_gate [clk_d cal_d] compare_d gate_and
.model gate_and d_and rise_delay=1n fall_delay=1n input_load=1f

* decision latched at the rising edge, as the StrongARM's hold latch does
adecide decision_d compare_d null null dout_d null latch
.model latch d_dff clk_delay=5n set_delay=1n reset_delay=1n ic=0 data_load=1f clk_load=1f

* OUT1 reset from the decision until 100 ns past the falling edge, while cal is high
adecided compare_d reset_window_d reset_delay
.model reset_delay d_buffer rise_delay=10n fall_delay=100n input_load=1f

* rtl
* vector ports map most significant bit first, so trim[5] comes before trim[0]
* the run deck gives sar_rtl, a d_cosim model with the compiled rtl
asar [clk_d en_d dout_d] [cal_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d] sar_rtl

* logic outputs at vddl levels
abridge_out [cal_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d reset_window_d]
+ [%vd(cal 0) %vd(half 0) %vd(trim5 0) %vd(trim4 0) %vd(trim3 0) %vd(trim2 0) %vd(trim1 0) %vd(trim0 0)
+ %vd(ready 0) %vd(rst 0)] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=2n t_fall=2n
