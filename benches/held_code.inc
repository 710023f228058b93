* the regulator core and its trim logic with the found code held in run mode,
* shared by the trim and enable-pulse benches (each includes fixture.inc,
* ldo_core.spice, trim_sar.spice and trim_sar_logic.spice before this file)
* the core's logic inputs follow the logic during the search; once hold is set,
* they carry the found code in run mode for the operating points
.param hold=0 code0=0 code1=0 code2=0 code3=0 code4=0 code5=0
xcore vin vddl 0 ibias ref clk_core cal_core half_core trim0_core trim1_core trim2_core trim3_core trim4_core trim5_core dout vout ldo_core
xsar vddl 0 clk en dout cal half trim0 trim1 trim2 trim3 trim4 trim5 ready trim_sar_logic
bclk clk_core 0 v = (1 - {hold}) * v(clk)
bcal cal_core 0 v = (1 - {hold}) * v(cal)
bhalf half_core 0 v = (1 - {hold}) * v(half)
btrim0 trim0_core 0 v = (1 - {hold}) * v(trim0) + {hold * code0 * vddl}
btrim1 trim1_core 0 v = (1 - {hold}) * v(trim1) + {hold * code1 * vddl}
btrim2 trim2_core 0 v = (1 - {hold}) * v(trim2) + {hold * code2 * vddl}
btrim3 trim3_core 0 v = (1 - {hold}) * v(trim3) + {hold * code3 * vddl}
btrim4 trim4_core 0 v = (1 - {hold}) * v(trim4) + {hold * code4 * vddl}
btrim5 trim5_core 0 v = (1 - {hold}) * v(trim5) + {hold * code5 * vddl}
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}
