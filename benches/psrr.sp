supply rejection, run mode
.param iload=1e-2
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc
.include $ROOT/analog/ldo_core.spice
.include $ROOT/benches/core_wiring.inc
xcore vin vddl 0 ibias ref clk cal half trim0 trim1 trim2 trim3 trim4 trim5 dout vout ldo_core
.include $ROOT/benches/run_state.inc
.nodeset v(vout)=1.2 v(xcore.fbd)=0.6 v(xcore.fba)=0.6 v(xcore.out1)=0.8 v(xcore.gate)={vdd-1}

.control
set num_threads=1
alter vsupply ac = 1
ac dec 20 1k 10meg
let rejection = vdb(vin) - vdb(vout)
meas ac psrr_100k_dB find rejection at=100k
meas ac psrr_1meg_dB find rejection at=1meg

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
