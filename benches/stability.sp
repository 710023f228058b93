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
* wiring between the blocks, core extraction less the leaves' own, as benches/core_wiring.inc
cwout1 ampout 0 7.7f
cwvrep vrep 0 12f
cwgate gate 0 32f
cwfba fba 0 4.3f
cwfbd fbd 0 58f
.nodeset v(vout)=1.2 v(fbd)=0.6 v(fba)=0.6 v(fbsw)=0.6 v(ampout)=0.8 v(gate)={vdd-1} v(run)={vdd} v(vrep)=0.8 v(xota.a)={vdd-0.8} v(xota.b)=0.77
* run mode's logic levels, as benches/run_state.inc gives them inside the core,
* and the comparator's idle bias chain, without which the operating point at
* slow, 2.5 V and no load was found only by the transient fallback
.nodeset v(xcomparator.enb)={vddl} v(xcomparator.reset)={vdd} v(xcomparator.eval)=0
+ v(xcomparator.outp)=0 v(xcomparator.outn)=0 v(xcomparator.outpb)={vdd} v(xcomparator.outnb)={vdd}
+ v(valid)=0 v(xcomparator.qb)={vddl} v(xcomparator.q)=0 v(xcomparator.bias)={vdd-0.5} v(xcomparator.sw)={vdd-0.5}
+ v(xcalsw.calh)=0 v(xcalsw.calb)={vdd} v(xcalsw.clkn)={vddl} v(xcalsw.clkb)={vdd} v(xcalsw.clkh)=0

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
