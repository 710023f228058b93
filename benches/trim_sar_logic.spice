* build/rtl/trim_sar.spice, the logic synthesised to event-driven gates, must be made first (make rtl)

.subckt trim_sar_logic VDDL GND CLK EN DOUT CAL HALF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY

xlogic GND CLK EN DOUT cal_q half_q trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q ready_q trim_sar

* drivers
xbuf_cal CAL cal_q VDDL GND sg13g2_buf_2
xbuf_half HALF half_q VDDL GND sg13g2_buf_2
xbuf_trim5 TRIM5 trim5_q VDDL GND sg13g2_buf_2
xbuf_trim4 TRIM4 trim4_q VDDL GND sg13g2_buf_2
xbuf_trim3 TRIM3 trim3_q VDDL GND sg13g2_buf_2
xbuf_trim2 TRIM2 trim2_q VDDL GND sg13g2_buf_2
xbuf_trim1 TRIM1 trim1_q VDDL GND sg13g2_buf_2
xbuf_trim0 TRIM0 trim0_q VDDL GND sg13g2_buf_2
xbuf_ready READY ready_q VDDL GND sg13g2_buf_2

.ends trim_sar_logic
