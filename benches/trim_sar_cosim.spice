* build/rtl/trim_sar.vvp must be made first (iverilog -g2012 -o build/rtl/trim_sar.vvp rtl/trim_sar.sv)

.subckt trim_sar_cosim VDDL GND CLK EN DOUT CAL HALF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY

* inputs
* equal thresholds so that a slow edge never passes x into the rtl, where 1 to x is a negedge
abridge_in [%vd(CLK GND) %vd(EN GND) %vd(DOUT GND) %vd(por GND)] [clk_d en_d dout_d por_d] sar_in
.model sar_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p

* power-on reset
* icarus sets its inputs to 0 before the rtl waits on them, so en low from the start is no falling edge
* and the outputs would sit at zero until the first falling clock edge. Inverting en from 1 ns to 2 ns
* gives a falling edge on en whatever its starting level.
vpor por GND pwl(0 0 1n 0 1.01n {vddl} 2n {vddl} 2.01n 0)
aen_xor [en_d por_d] en_rtl en_xor
.model en_xor d_xor rise_delay=1p fall_delay=1p input_load=1f

* rtl
* vector ports map most significant bit first, so trim[5] comes before trim[0]
asar [clk_d en_rtl dout_d] [cal_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=1p

* outputs
abridge_out [cal_d half_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d]
+ [%vd(cal_a GND) %vd(half_a GND) %vd(trim5_a GND) %vd(trim4_a GND) %vd(trim3_a GND)
+ %vd(trim2_a GND) %vd(trim1_a GND) %vd(trim0_a GND) %vd(ready_a GND)] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=50p t_fall=50p

xbuf_cal CAL cal_a VDDL GND sg13g2_buf_2
xbuf_half HALF half_a VDDL GND sg13g2_buf_2
xbuf_trim5 TRIM5 trim5_a VDDL GND sg13g2_buf_2
xbuf_trim4 TRIM4 trim4_a VDDL GND sg13g2_buf_2
xbuf_trim3 TRIM3 trim3_a VDDL GND sg13g2_buf_2
xbuf_trim2 TRIM2 trim2_a VDDL GND sg13g2_buf_2
xbuf_trim1 TRIM1 trim1_a VDDL GND sg13g2_buf_2
xbuf_trim0 TRIM0 trim0_a VDDL GND sg13g2_buf_2
xbuf_ready READY ready_a VDDL GND sg13g2_buf_2

.ends trim_sar_cosim
