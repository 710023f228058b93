* run mode held by kit cells: cal and clk low, trim at mid code
vlow low 0 0
vhigh high 0 {vddl}
xbcal cal low vddl 0 sg13g2_buf_1
xbclk clk low vddl 0 sg13g2_buf_1
xbhalf half low vddl 0 sg13g2_buf_1
xbt0 trim0 low vddl 0 sg13g2_buf_1
xbt1 trim1 low vddl 0 sg13g2_buf_1
xbt2 trim2 low vddl 0 sg13g2_buf_1
xbt3 trim3 low vddl 0 sg13g2_buf_1
xbt4 trim4 low vddl 0 sg13g2_buf_1
xbt5 trim5 high vddl 0 sg13g2_buf_1
xbdout dout_load dout vddl 0 sg13g2_buf_1

