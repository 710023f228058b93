* run mode's levels inside the core, with cal and clk low: the comparator
* reset and its hold latch at dout low, calsw's shifters at cal and clock
* low, run high, the bias cell on and the limit's sense at vin; with the
* comparator and calsw both extracted and the sparse solver, the 10 mA
* operating point of the load regulation deck found no solution without the
* logic levels, and that of the noise deck none without both sets
.nodeset v(xcore.run)={vdd} v(xcore.vrep)=0.8 v(xcore.xota.a)={vdd-0.8} v(xcore.xota.b)=0.77 v(xcore.xstage2.ls)={vdd}
.nodeset v(xcore.xcomparator.enb)={vddl} v(xcore.xcomparator.reset)={vdd} v(xcore.xcomparator.eval)=0
+ v(xcore.xcomparator.outp)=0 v(xcore.xcomparator.outn)=0 v(xcore.xcomparator.outpb)={vdd}
+ v(xcore.xcomparator.outnb)={vdd} v(xcore.valid)=0 v(xcore.xcomparator.qb)={vddl} v(xcore.xcomparator.q)=0
+ v(xcore.xcalsw.calh)=0 v(xcore.xcalsw.calb)={vdd} v(xcore.xcalsw.clkn)={vddl} v(xcore.xcalsw.clkb)={vdd}
+ v(xcore.xcalsw.clkh)=0
