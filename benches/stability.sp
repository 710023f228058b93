loop gain by injection at fba, run mode
.param iload=1e-2
.param supply_start={vdd}
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/runmode.inc

* the core's blocks, with the loop opened between the switch and the amplifier input
xota vin 0 ibias ref fba ampout ibout trim0 trim1 trim2 trim3 trim4 trim5 half ota
xstage2 vin 0 ampout gate ibout run vrep vout stage2
xpass vin gate vout fbd 0 pass
xcomparator vin vddl 0 ampout vrep clk cal dout valid comparator
xcalsw vin vddl 0 cal clk valid gate fbd fbsw ref ampout vrep run calsw
vinject fba fbsw dc 0 ac 1
cwout1 ampout 0 20f
cwvrep vrep 0 30f
cwgate gate 0 200f
cwfba fba 0 15f
.nodeset v(vout)=1.2 v(fbd)=0.6 v(fba)=0.6 v(fbsw)=0.6 v(ampout)=0.8 v(gate)={vdd-1} v(run)={vdd} v(vrep)=0.8 v(xota.a)={vdd-0.8} v(xota.b)=0.77

.control
set num_threads=1
ac dec 20 10 100meg
let loop = -v(fbsw)/v(fba)
let phase = 180 + 180 * vp(loop) / pi
meas ac crossover when vdb(loop)=0 fall=1
meas ac pm_deg find phase at=crossover
let fu_kHz = crossover / 1000
echo "fu_kHz = $&fu_kHz"

* curve for the datasheet
let gain_dB = vdb(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_dB phase
.endc
.end
