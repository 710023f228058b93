* the regulator core and its trim logic with the found code held in run mode,
* shared by the trim and enable-pulse benches (each includes fixture.inc,
* ldo_core.spice, trim_sar.spice and trim_sar_logic.spice before this file)
* the core's logic inputs follow the logic during the search; once hold is set,
* they carry the found code in run mode for the operating points
.param hold=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=0
xcore vin vddl 0 ibias ref clk cal_core half_core trim0_core trim1_core trim2_core trim3_core trim4_core trim5_core dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_logic

* code selection
* the selected levels feed kit buffers, so the dac switches and the shifters
* see a kit cell's output as they do from the logic; the clock needs no
* selection, since its source is low in the operating points and the held
* cal, low, gates it inside the core in any transient after the search
bcal cal_held 0 v = (1 - {hold}) * v(cal)
bhalf half_held 0 v = (1 - {hold}) * v(half)
btrim0 trim0_held 0 v = (1 - {hold}) * v(trim0) + {hold * code0 * vddl}
btrim1 trim1_held 0 v = (1 - {hold}) * v(trim1) + {hold * code1 * vddl}
btrim2 trim2_held 0 v = (1 - {hold}) * v(trim2) + {hold * code2 * vddl}
btrim3 trim3_held 0 v = (1 - {hold}) * v(trim3) + {hold * code3 * vddl}
btrim4 trim4_held 0 v = (1 - {hold}) * v(trim4) + {hold * code4 * vddl}
btrim5 trim5_held 0 v = (1 - {hold}) * v(trim5) + {hold * code5 * vddl}

* core drive
xbcal cal_core cal_held vddl 0 sg13g2_buf_1
xbhalf half_core half_held vddl 0 sg13g2_buf_1
xbt0 trim0_core trim0_held vddl 0 sg13g2_buf_1
xbt1 trim1_core trim1_held vddl 0 sg13g2_buf_1
xbt2 trim2_core trim2_held vddl 0 sg13g2_buf_1
xbt3 trim3_core trim3_held vddl 0 sg13g2_buf_1
xbt4 trim4_core trim4_held vddl 0 sg13g2_buf_1
xbt5 trim5_core trim5_held vddl 0 sg13g2_buf_1
* the held-code operating point of one slow mismatch sample found no solution
* from the first five nodesets alone, and converged with run mode's levels
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}
.include $ROOT/benches/run_state.inc
