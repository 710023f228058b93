Design failures and their fixes
===============================

Each entry is a failure met while the first cut was built, with its cause and
the fix that is in the design now.

Folded cascode gain below 70 dB
-------------------------------

The first amplifier had 57 dB at tt and 55 dB at fast, and load regulation at
slow was 1.6 mV. The folding sinks sat at 0.13 V, at the edge of saturation,
and the 1 um NMOS cascodes had little intrinsic gain. The cascode bias diode
was lengthened, the cascodes and PMOS cascodes went to 2 um and the sinks to
8 um. The gain is now 71.7 dB at fast and 81 dB at tt (OUT1 from 0.5 V to
1.0 V, design-time sweep at each corner).

Trim LSB spread over corners
----------------------------

With the DAC reference taken from the constant-gm cell alone, the input LSB
ran from 0.28 mV at slow to 0.74 mV at fast, because the cell's current
follows 1/Rs squared while gm1 follows 1/Rs. The slow span was 8.7 mV. The
reference now sums one share from the cell and one from IBIAS, which drift in
opposite directions against gm1. The LSB is 0.69 mV to 0.81 mV over the
offset bench's samples at the three corners.

Clamp without effect
--------------------

The OUT1 clamp sat only 0.12 V above its replica level with VOUT collapsed at
10 mA in an operating point, and the common-source device carried far more
than the intended limit. Body effect raised the threshold of the clamp and of
its follower differently, because their sources sat at different levels with
both wells on VIN. Both wells now sit on their own sources. The replica was
also moved to 40 uA/um so that the clamp stays well above the 10 mA level at
slow, where it had leaked 100 nA into OUT1.

Lag tail after loop close
-------------------------

The first start-up run ended 2.7 mV low at 250 us. Cz had been parked at the
VREP level, 0.33 V below the level OUT1 needs at 10 mA, and it recharged
through Rz with a 157 us time constant while the amplifier supplied the
current. Cz now parks on its own replica at the full-load density and was
cut from 100 pF to 67 pF. The same run ends 0.6 mV from 1.2 V.

Operating points that did not converge
--------------------------------------

The closed loop with calsw in place did not converge at 3.6 V, and ngspice
fell back to a transient operating point from the supply's zero value. Series
stacks in calsw leave inner nodes floating when every device is off. Every
bench now runs with a 1 Tohm shunt on each node, and the run-mode benches give
starting guesses for VOUT, FBA, OUT1 and GATE.

Transients that stopped at a clock edge
---------------------------------------

Whole-circuit transients stopped with 'timestep too small' within a few
nanoseconds of a clock edge. Every stop had the same signature: the first step
after the edge failed its Newton solve, and so did every smaller step down to
the minimum. Two elements were found to cause it, each with a deck of a few
lines that still stops.

The first was the input bridge of the co-simulated logic. Its two thresholds
were equal, so while an edge crossed the threshold the bridge's digital output
flipped between Newton iterations and no step size could converge. These are
the stops that ngspice reports as 'cause unrecorded'. Fast trim sample 6
stopped at 8.75 us in this way, and the same deck with a band from 0.4 to 0.6
of VDDL between the thresholds finishes.

The second appeared when the logic was first simulated as the synthesised
netlist on the kit's standard cells. A single sg13g2_dfrbpq_1 wired as a toggle,
on an ideal supply and clock, stopped in 8 of 12 runs with the clock phase moved
in 5 ns steps at ss and -40 C, and in none at tt and 27 C. The node named in
the stop is the inner node of the flip-flop's stacked NMOS pair. Such nodes float
when both devices are off and are pumped past the rails by the clock (the
matching PMOS stack node sat at 1.27 V on a 1.08 V supply). With the logic on
the kit's cells every whole-circuit trim run stopped, at every corner. The node
that ngspice names is the first node of the matrix (vin or vddl), whatever
the cause, so it does not point at the element.

The logic is now the synthesised netlist of rtl/trim_sar.sv on Yosys's own
gates, written by scripts/logic_xspice.py as XSPICE digital models, with the
banded input bridge. The analog side sees it through the kit's buffers, as
before. Being native to ngspice, it also allows operating points after the
search transient, which d_cosim did not, so the trim bench reads its three
loads from operating points with the found code held. The measure of this
remedy is ``make batch``: 24 start-ups at slow and 24 at fast, with the clock
phase moved from 0.202 us to 0.317 us in 5 ns steps. Before the DAC was
redrawn as unit cells (below) all 48 finished, each with an 8-cycle search.
With the redrawn DAC and the same logic, bridges and integration settings,
47 of 48 finish (doc/records/startup_batch.csv): slow with the clock delayed
0.287 us stops at 3.79 us, in the search. The trim runs, 10 samples a corner
in CI and 60 a corner in doc/records/trim_samples.csv, are the other check.

With the redrawn DAC, 4 of the 10 slow trim runs of CI still stopped: samples 4,
5 and 7 at the rising clock edge at 2.25 us, before the enable, and sample 8 at
the falling edge at 7.75 us. The search for the element was made on copies of
those decks, 10 slow samples a case, in build/ (not kept), and gave these
counts of stopped runs:

- on the CI decks, itl4 = 50 gave the same four stops at the same instants,
  and trap integration stopped 3 of 10;
- a clock without breakpoints (tanh edges from a B-source) stopped 8 of 10,
  all before the enable, and 9 of 10 with the logic replaced by its reset
  outputs on ideal sources, so the XSPICE logic and its bridges are not the
  cause; ideal resistors, ideal capacitors, an ideal level shifter and an ideal
  clock buffer left 8 to 10 of 10, and so did KLU in place of the default
  solver and VDDL at 1.32 V (7 of 10 at 27 C);
- with both the comparator and calsw removed, 0 of 10; with either one left in,
  8 or 9 of 10; with calsw cut down to its clock gate and two level shifters,
  1 of 10. The stops need the clocked gates of these two blocks, and the
  count fell as gates were taken out, so no single device was found;
- with the logic on ideal sources and the comparator and the blanking removed
  (10 of 10), the tt models, the whole tt corner, a 3.0 V supply, trap,
  first-order gear and a 50 ns maximum step each still stopped 10 of 10;
- every stop followed a long step that reached a clock edge (with the
  breakpoint-free clock the steps grew to 66 ns and more in the quiet spans),
  and no smaller step recovered, down to the minimum.

ngspice's truncation-error test scales each capacitor's allowed error by
max(|charge|, chgtol), and its default chgtol of 1e-14 C is more than the few
femtofarads of a logic node ever hold, so the test does not see those nodes and
lets the steps run long. Tightening chgtol was tried as the remedy and is not
kept:

- at 1e-16 C the same 10 slow trim decks all finished (1 of 10 stopped at
  1e-15 C), with trim codes, errors and residuals equal to the last printed
  digit to those of the runs that had finished before (four tt samples, and
  slow sample 4 finished with trap);
- the breakpoint-free clock still stopped 6 of 10 runs at 1e-16 C;
- the start-up batch at 1e-16 C finished 47 of 48: fast with the clock delayed
  0.257 us stopped at 2.257 us, at the breakpoint that starts a rising edge
  before the enable, with the comparator and calsw static;
- the 60-sample record at 1e-16 C, with the trim bench's enable moved to
  0.6 us, stopped 3 of the first 27 tt runs at 2.25 us (samples 1, 22 and 25),
  against 1 of 60 tt runs at 1e-14 C with the enable at 2.6 us;
- a tt trim run took about 290 s of CPU in place of 165 s, which would have
  put CI over its 30 minutes.

So the counts move with any change of the bench's timing, and no setting
tried removes the stops. Why no smaller step recovers after a failed one was
not found. The trim bench keeps its enable at 0.6 us in place of 2.6 us,
which saves CPU; at tt nominal, with chgtol at 1e-16 C, both enables gave the
same code, error and residual. The stops stay open in signoff/pending with
these attempts.

A capacitance of 1 fF on every net (ngspice's cshunt), the least wiring that a
drawn net has, was the last setting tried. On copies of the stopped decks of
the 60-sample record it let slow samples 7 and 44 finish (0.1 fF left slow 44
stopped, 0.01 fF slow 7 and 17). ``make batch`` with it then stopped 3 of the
48 start-ups, all at slow: with the clock delayed 0.237 us at 7.237 us, at the
start of a rising clock edge, naming the inner node of the comparator's level
shifter, and with 0.262 us and 0.272 us at 10.264 us and 7.774 us, cause
unrecorded. That is more than the 1 of 48 without it, so it is not kept, and
the record in doc/records/startup_batch.csv stays the one made without it.

On the CI deck of slow trim sample 7, which stops at 2.25 us, every node was
written up to the stop: no node lay outside the rails, the comparator's level
shifter (the node that ngspice names) was static, and the last accepted point
was the breakpoint at the start of the rising clock edge, reached after steps
of 25 ns to 30 ns. The same deck with the maximum step cut from 0.3 us to
10 ns or 5 ns finished (code 29, error 0.643 mV, residual 0.256 mV, about
160 s of CPU), and with 2 ns it stopped at 6.752 us on a falling clock edge,
cause unrecorded. So the stops followed the step pattern, and with the
kit's clock buffer still in the bench a smaller maximum step was not a remedy
on its own.

The stops of the records then fell into two kinds, each of which repeats to
the digit when its deck is run again. Three (slow trim samples 7, 17 and 44)
came at 2.25 us, the breakpoint that starts the first rising clock edge of the
search, naming the comparator's level shifter. Five came 1.5 ns into a falling
clock edge, cause unrecorded: tt sample 36 at 7.7515 us, slow samples 11 and
23 at 5.7515 and 4.7515 us, and the slow start-up with the clock delayed
0.287 us at 3.7885 us. In that start-up every node was written up to the stop.
What moved in the last steps was the clock and the kit's sg13g2_buf_2 that
buffered it: its LV stages on 1.08 V at -40 C, whose output had no load but the
clock gates. The step that failed was the one in which that buffer switched.

With the buffer's output replaced by the 5 ns ramp of its source, the
start-up finished (error 3.083 mV, code 31), and so did slow trim samples 7
and 17 (codes 29 and 28), each of which had stopped in the same place on every
run. Moving the logic's input bridge from 1 ps to 100 ps or 4 ns of delay did
not move the start-up's stop at 3.7885 us (100 ps let tt 36 and slow 11 and 23
finish, which shows no more than that the stops move with the step pattern);
100 ps, a gate's delay, is kept. It matches the finding on the kit's
flip-flops above, which stopped at ss and -40 C and not at tt; why the
switching of these LV stages stops the solver was not found. The clock buffer
is the bench's, not the product's: CLK is an input of the IP. The benches now drive CLK from the source through 1 kohm with its
5 ns edges. The logic's outputs still reach the analog through the kit's
buffers, which switch on the falling clock edge too.

With the DAC units resized (below, residual left by the DAC's major carry),
``make samples`` stopped four tt runs (samples 13, 33, 41 and 54), each at
2.25 us, the breakpoint that starts the first rising clock edge of the search;
sample 54 names the node between the comparator's clock-gate transistors, the
others no cause. On tt sample 13's deck every node was written up to the stop:
the last accepted point is the breakpoint, reached after steps of 35 ns to
53 ns, and nothing moved there but the slow blanking node of calsw and the
comparator's latch tail. Two more changes were tried on that deck, neither
kept. Up to 100 Newton iterations a time point in place of 10 (itl4) stopped at
the same point, so the solver does not run short of iterations. A clock of the
same period with smooth 4 ns edges in place of the pulse source's corners
(a tanh of a sine, with no breakpoints) stopped earlier, at 0.233 us, with the
circuit static: the steps had doubled to 116 ns, the next one spanned the
first clock edge, and from there every shorter step failed as well. So once
a step across an edge fails, no shorter step from the same accepted point
converges. One possible cause, read in ngspice's source and not measured:
the kit's transistors are compiled Verilog-A models, whose load takes its
voltages from the last Newton iterate, and the retry after a rejected step
does not put the accepted point back there.

What the stops share is the approach: long steps into the first rising edge
of the search, where the circuit had been quiet since the blanking after the
falling edge. The trim bench now limits its steps to 20 ns, which its 9.1 us
can afford. The five decks that had stopped (tt samples 13, 33, 41 and 54 and
slow sample 10, the last one of CI's ten) then finished, each in about 150 s
of CPU at tt and 165 s at slow, no more than before. The maximum step of 2 ns
that stopped slow sample 7 at 6.752 us was tried while the clock still came
through the kit's buffer. The start-up bench runs 250 us and keeps 0.3 us;
its record is ``make batch``. With both changes and the resized DAC, ``make
samples`` finished all 180 runs (doc/records/trim_samples.csv) and ``make
batch`` all 48 start-ups (doc/records/startup_batch.csv).

Start-up from a charged operating point
---------------------------------------

The supply source gave its full DC value to the operating point and its ramp
from zero to the transient, so the start-up began with every node charged and
VIN collapsing into the input capacitor. The fixture now starts the supply at
supply_start, which the start-up benches set to zero and the others to vdd.

Trim decisions spoilt by the code change
----------------------------------------

With the drawn ota, some mismatch samples trimmed to a code six LSB from the
null (slow sample 3 found 40 where operating points put the null at 34). The
OUT1 reset ended at the falling clock edge, the instant at which the logic
changed the code and the comparator's reset kicked VREP. The shared drain node
of each DAC bit carried about 430 fF of wiring across the array, so after a
code change it slewed at the bit's own current for about 400 ns (fast sample
3), and the integration on OUT1 saw a bit missing for most of its window.
Every unit now has its own steering pair beside it, so the node between them is
small, and calsw holds OUT1 at VREP past the falling edge through an RC delay
on rhigh and a MIM capacitor, which also covers the VREP kick. The calsw block
bench (``make blocks``) measures the hold at 113 ns at tt, 141 ns at slow and
78 ns at fast.

Residual left by the DAC's major carry
--------------------------------------

In the 60-sample record, sample 12 left 0.83 mV of residual at tt, 0.92 mV
at slow and 0.75 mV at fast, against the project's 0.6 mV. Operating points
with the code forced gave a step of 1.11 mV (tt) from code 31 to 32, the
major carry, where 31 units switch off and 32 on, against 0.80 mV for the
steps beside it: a DNL of about +0.45 LSB from the mismatch of the 1 um by
4 um unit sources. The search then took 31, which leaves 0.83 mV, where 32
leaves 0.28 mV. Each unit source, each reference finger and each dummy is now
2 um by 8 um, four times the area at the same W/L, so the LSB stays where it
was and the spread of the carry halves. The half unit keeps twice the unit's
length. On tt sample 12's deck, with the extraction's unit devices resized
by hand, the search took 32 and left 0.205 mV. With the layout redrawn to
match, ``make samples`` leaves at most 0.46 mV at tt, 0.49 mV at slow and
0.44 mV at fast over its 180 runs. The larger units cost supply
rejection at 1 MHz: in ``make model_records`` the transistors' PSRR at 1 MHz
fell by 1.4 dB to 3.1 dB over its 36 points (45.2 dB at the least, slow at
3.6 V and 10 mA, against 48.2 dB before), still 5 dB above the
specification's 40 dB; at 100 kHz it moved by -0.7 dB to +1.3 dB.

Quiescent current that carried the lag tail
-------------------------------------------

With the 1 MHz clock kept running, the quiescent bench read 108.4 uA at tt and
a clock ripple of 142 uV. Both came from the lag tail, not from the clock. The
output was still rising by 0.73 mV over the 50 us window, which takes about
15 uA into the 1 uF output capacitor and reads as a drift of 145 uV over the
last ten cycles. The bench now subtracts the output capacitor's current, worked
out from the output's rise over the window, and removes the straight-line drift
before it takes the ripple's peak to peak. The same run then gives 93.8 uA and
2 uV. The clock now stops between the search and the window and runs through
the window only, because after the search it reaches nothing but the gates that
CAL holds closed, and every edge costs time steps.

Transients over their CPU budget
--------------------------------

The plan gives each whole-circuit transient 90 s of CPU at tt. With the ota
extracted and the DAC drawn as 63 unit cells, the tt trim deck at nominal
took 151 s of user time run alone beside other jobs, and the tt trim runs of
``make samples`` 108 to 170 s. Three changes were measured on that deck and
none is kept: chgtol 1e-16 C took about 290 s; the KLU solver took 135 s with
the same trim code, error and residual to the fifth digit, a cut of 11 % that
does not reach the budget and would change the solver under the open stops;
trap integration took 69 s but stopped at 5.75 us with 'timestep too small'.
The budget stays open in signoff/pending. CI still ends within its 30
minutes, because the runs of each corner go side by side on the 8 cores.
With the trim bench's steps limited to 20 ns, four tt trim decks took 146 s
to 151 s each, the same as before.

Model searches that missed by a thousandth of an LSB
-----------------------------------------------------

The first ``make trim_sweep`` record counted four code misses at slow and
four at fast, each at an offset within 0.001 LSB of a rounding boundary, and
one stopped run at the model's defaults. Both were the model and its sweep,
not the logic.

The misses: the model's parameters are linear about the supply at which the
model bench measured them, 2.4949 V at slow (the 0.5 ohm source resistance
of the transistor bench at 10 mA), but the sweep ran the model at 2.5 V. Its
supply coupling into OUT1 (g1_vin 6.7 nS against gm1 38.9 uS at slow) turned
those 5 mV into 0.0011 LSB of offset, which the search rounded in and the
rounding rule, which knows only the offset that the sweep sets, did not. Run
by hand at slow, the four offsets took the code that leaves 0.501 LSB at
2.5 V and the nearest code (0.499 LSB) at 2.4949 V. The sweep now runs each
parameter set at the supply of its model bench.

The stop: run 1420 at the model's defaults (enable at 2.28 us) stopped with
'timestep too small' at the enable ramp's corner, naming the supply's branch.
The model drew 0.26 nA from VIN in calibration, with the pass device and
stage2 off, so the convergence test on that branch (a relative tolerance of
that current plus 1 pA) could not be met against the capacitive currents on
VIN at femtosecond steps. The model lacked the bias current that the ota,
comparator and switches draw from VIN whatever the load; it now has it
(i_bias, read by the model bench from the supply of those blocks), and the
same deck finishes with the nearest code (17). A 100 kohm load on VIN in the
bench had let it finish too, which showed the cause before the fix. The record
made again with both changes and the resized DAC units has all 8000 searches
finished, each on the nearest code, the worst leaving 0.499 LSB.

Load steps that recovered with Rz Cz
------------------------------------

With Cz at 67 pF, a 0.1 mA to 10 mA load step in 1 us left the output on a
plateau that decayed with Rz Cz, 115 us at tt and 183 us at slow, so it was
outside the 5 mV band for about 100 us after every full load change. Between
the lag zero and fu the loop's transconductance is flat, and after a step OUT1
has to move to its new level while Cz still holds the old one, so the output
is left off by dV_OUT1 / (beta gm1 Rz). That size is bound by fu, which the
OUT1 pole caps, so the time constant was shortened instead: Cz is now one
62 um cap_cmim of 5.9 pF, and Rz is kept, since it sets gm1 Rz.

With Cz that small the lag zero rises to 10 kHz to 27 kHz, and at no load the
common source carried only the pass device's 40 uA divided by 100, which put
fu near 8 kHz. A current source of 6 uA at VIN now feeds GATE beside the diode
load, so the common source runs at 6 uA or more at every load while the diode
load, and the pass device that mirrors it, carry only what the load needs.
Through the diode load the same 6 uA would have idled the pass device at
600 uA. VREP and the park replica include the floor current, and the
quiescent current rose by about 11 uA to 104.6 uA at tt.

The loop at each corner, from the CI run at commit eac215c: the lag zero is
1/(2 pi Rz Cz) with Rz and Cz as the model bench reads them at 10 mA, fu is
from the stability bench at 2.5 V and 3.6 V, and the plateau is the load-step
bench's OUT1 levels at 0.1 mA and 10 mA over beta gm1 Rz, with gm1 from the
model bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rz Cz
     - Lag zero
     - fu, no load
     - fu, 0.1 mA
     - fu, 10 mA
     - OUT1, 0.1 to 10 mA
     - Plateau
   * - tt
     - 10.0 us
     - 15.9 kHz
     - 65 to 79 kHz
     - 69 to 81 kHz
     - 236 to 269 kHz
     - 0.723 to 1.107 V
     - 8.1 mV
   * - slow
     - 16.0 us
     - 10.0 kHz
     - 71 to 92 kHz
     - 75 to 91 kHz
     - 160 to 234 kHz
     - 0.812 to 1.167 V
     - 7.4 mV
   * - fast
     - 5.9 us
     - 26.9 kHz
     - 61 to 70 kHz
     - 65 to 73 kHz
     - 236 to 257 kHz
     - 0.632 to 1.044 V
     - 8.9 mV

The no-load crossover is 2.25 times the lag zero at fast, its binding case,
and the load-step bench's peaks (8.3 mV to 8.8 mV) agree with the plateau.

Load releases that waited for the load
--------------------------------------

The first trial cut Cz alone, and with a floor current of 4 uA the step
recovered within 27 us to 49 us at slow, but the release took 84 us to
111 us. After the release the output overshoots by about 8 mV, the loop turns
the pass device fully off, and only the 0.1 mA load and the divider's 40 uA
discharge the 1 uF, at about 0.14 mV/us. Meanwhile the amplifier drives Cz far
below its light-load level, so the output then undershoots and waits for Cz.
A smaller Cz made this worse, because Cz wound further in the same time.

stage2 now has a release sink at VOUT. A half-width copy of the common source
is compared with 1.5 uA, and once the common source would carry less than
3 uA, half the floor, the shortfall runs through a diode that a 400 times
wider NMOS from VOUT to ground mirrors, up to about 0.6 mA. The sink then
takes the excess charge and OUT1 stays near its light-load level, so Cz
hardly winds. At every steady load the common source carries at least the
6 uA floor, so the sink is off, and it is disabled with RUN in calibration.
It is a second path with the same sign as the pass device, inside the loop,
so it sets no DC error. At slow the release now recovers in about 30 us.

The first sink was a comparator: the copy's drain, pulled up by the 1.5 uA,
drove the sink's gate directly. Its load steps recovered as fast, but the
operating point of the run-mode deck at slow, 2.5 V and 40 uA had no
solution. Gmin and source stepping failed, and ngspice's transient operating
point stopped mid-charge, with VOUT at 0.39 V and 28.6 mA from the supply,
which the model record reported as a failed point. With the sink removed, or
with the floor source off, the same deck converged. The mirror bounds the
sink's gain at about 400 times the copy's gm, and with it every point of
``make model_records`` and ``make crossings`` converged without the fallback.

Cz parked away from the run level
---------------------------------

The park replica, a 0.4 um by 1 um NMOS at the full-load density, read 75 mV
below the 8 um common source at slow, 40 mV at tt and 25 mV at fast
(operating points of copies at the same density), so Cz was parked well below
the run level even when the replica had time to reach it. A 1 um by 2.5 um
copy at the same W/L ratio lies within 12 mV of it at every corner
(+3.8 mV tt, -5.8 mV slow, +11.8 mV fast) and is the replica now.

During the start-up the output charges at the current limit for about 70 us
at slow, and OUT1 sits at the clamp, about 0.27 V above its run level. With
Cz joined to OUT1 it followed the clamp and had to come back afterwards. The
clamp's current now runs through a diode whose mirror is compared with
0.5 uA, and while the clamp conducts Cz stays on the park replica, with Rz
still joined to it through the RUN switch, so the loop keeps its lag network
in the charge. When the output reaches its level the clamp lets go and Cz
joins OUT1 within a few millivolts of where the loop needs it.

Tail fit that divided by zero
-----------------------------

With the short lag network the start-up's three averages at 140 us, 190 us
and 250 us were equal to the printed digit, and the one-exponential fit
divided by zero, which voided the run. The fit in the start-up and load-step
benches now fits only a tail that falls monotonically by more than a tenth
each step. A tail below 10 uV a step, or one that does not fall
monotonically, is below what the fit resolves, and the larger step between
the averages stands for it. A tail that grows or holds its step prints no
figure, so its row fails. tests/test_bench_measures.py runs each deck's own
control block on signals with known answers.

Light-load operating points without a solution
----------------------------------------------

``make samples`` at commit 65b2aa4 finished 176 of its 180 trim runs. Slow
samples 6, 12, 46 and 51 found the code, but the operating point at 0.1 mA
with the code held had no solution: gmin stepping, true gmin stepping and
source stepping failed, and the transient operating point stopped with
'timestep too small'. The same failure was counted with a deck of the three
operating points alone, at mid code and from the nodesets each time, over 60
slow samples: 8 failed. With the release sink degenerated by a resistor it
was still 8, and with the sink removed 4, so the sink is not the cause alone.
On sample 6, the deck converged with the sink's gate grounded or with the
floor source off. The devices' mismatch draws follow the order of the
instances, so a deck with one instance more or less draws other samples,
and single-sample trials do not separate a remedy from a new draw. The cause
was not found.

The trim bench then reached 1 mA by a current source back into the output,
with no reset, and 0.1 mA by a 200 us transient from the 1 mA point. With
the output stage drawn, ``make samples`` at commit 7c7c2e7 found the 1 mA
operating point without a solution for slow samples 13, 29 and 41, after the
10 mA point had converged. The bench now reaches both lighter loads in one
transient from the 10 mA operating point: a current back into the output
takes the load to 1 mA at 10 us and to 0.1 mA at 140 us, and each level is
read as the average over the last 10 us of its 130 us, over eight times Rz Cz
at slow. The
other run-mode benches take each load from its own operating point, and none
of their runs in CI and in the records fell back to the transient operating
point.

Clamp current at the full-load level
------------------------------------

At slow the trimmed output was 1.19 mV low at 10 mA, while the amplifier's
residual at 1 mA was only 0.17 mV and its gain at OUT1 = 1.17 V was still
83.6 dB. The clamp that held OUT1 at a replica's level for the current limit
sat only about 0.27 V above OUT1's full-load level at slow, and its
subthreshold tail drew a few nA from OUT1 there, which the amplifier's output
can only supply with an input error. Load regulation at slow was 0.855 mV with
the clamp and 0.053 mV with the clamp removed (operating points of the
load-regulation deck at slow).

Making the clamp a quarter of its follower instead of twice it moved the
knee, and with it the limit: the short-circuit current rose from 28.6, 43.1
and 63.2 mA to 43.9, 63.6 and 91.8 mA at slow, tt and fast. With a clamp of
that form the tail at the full-load level and the limit are set by the same
distance between the two OUT1 levels, so a limit below 60 mA at fast cannot
come with an unloaded OUT1 at slow.

The limit is now set by a quarter-width copy of the common source, whose
drain LS is pulled up by 55 uA from the IBOUT mirror. Below the limit LS sits
near VIN and the clamp's gate is above its source, so it is off outright.
Past 220 uA in the common source LS falls and the clamp pulls OUT1 down. The
clamp's current still runs through the sense that parks Cz. The replica
chain of the old clamp and its bias mirror went, about 14 uA of quiescent
current. Load regulation at slow is 0.053 mV and the trimmed error at slow
nominal 0.39 mV (single runs of the load-regulation and trim benches).

Phase margin that leaned on the clamp's tail
--------------------------------------------

Without the clamp's tail the 10 mA crossover at slow rose from 226 kHz to
300 kHz and the phase margin fell from 68 to 46 degrees at 3.6 V (stability
bench at slow, 10 mA, on schematics). The tail's conductance had sat in
parallel with Rz at slow and lowered the mid-band gain. Rz is now three units
instead of four, which lowers the mid-band gain by a quarter and moves the
OUT1 pole up by a third. Cz rose from 62 um to 71.6 um a side (7.9 pF) to keep
Rz Cz, and the floor current from 6 uA to 9 uA to keep the no-load crossover
above the lag zero. The release sink's reference rose from 1.5 uA to 2.25 uA,
because at 1.5 uA against the larger floor it engaged late and the release at
slow took 55 us. The VREP and park replicas follow the floor. On schematics
the stability bench at slow then gave 58 degrees at 10 mA and 67 degrees at no
load. With the three blocks extracted, the CI run at commit 3282d3d gave at
least 57.3 degrees at 10 mA (slow, 3.6 V) and 60.1 degrees at no load (fast,
2.5 V), and with every block extracted and the core's wiring, the CI run at
commit e1413ac gave 58.3 and 60.6 degrees there.

A pass device of 200 extracted fingers
--------------------------------------

Magic extracts each finger of the pass device as its own instance, so the
drawn pass block put 230 transistor instances into every whole-circuit deck
where the schematic has two. The search transient of the tt trim deck alone
took 167 s of analysis time, where the whole deck had taken about 150 s
before the output stage was drawn. The benches now simulate the pass block
from its extraction with the parallel fingers merged into one instance each
(scripts/merge_fingers.py), as the schematic writes them, with every
extracted capacitor kept. signoff checks that this netlist matches the
schematic. Each merged instance draws one mismatch sample for all its
fingers, as the schematic's instance does. The regulator's spec check took
1502 s with the fingers apart, with a few single-bench runs beside it, and
1083 s with them merged.

Held-code operating point without a solution
--------------------------------------------

In a sign-off run made before commit 7c7c2e7, slow sample 7 of the trim
bench found its code (31) but the operating point at 10 mA with that code
held had no solution: gmin stepping, true gmin stepping and source stepping
failed, and the transient operating point stopped with every node at NaN.
With nodesets added for RUN and VREP at their run levels, the bias cell's
nodes on, and the current limit's sense node LS at VIN, the same sample
converged, and slow samples 1 to 7 finished with errors of 0.21 mV to
0.66 mV. Which of the added nodesets is needed was not separated.

Comparator offset from its first drawing
----------------------------------------

The first extraction of the drawn comparator decided wrong at inputs of 1 to
2 mV, where the schematic resolved 100 uV. Three asymmetries of the drawing
were found and removed, after which the two halves' wiring matched within
about 0.15 fF:

- Magic splits a shared diffusion stripe unevenly when a dummy on the same
  net sits beside it. With the pair's dummies on A1 and A2, A1 got 1.2 um2 of
  junction area and 8 um of junction edge more than A2. No stripe of either
  half is now shared with a dummy on its own net.
- The preamplifier's bias line ran for about 150 um beside the VALID and ENB
  columns, coupling 18.8 fF and 4.2 fF. The bias resistor now lies under the
  mirror that it feeds.
- Gate tracks ran over NWells tied to moving nodes. The wells now stop above
  their devices.

The schematic also shows less kick than the drawing: the kit's rhigh model
puts half of each resistor's body capacitance at each end, so one 340 um load
gives A1 and A2 far more capacitance than the eight drawn units do.

calsw's timing on its drawn wiring
----------------------------------

In an earlier draft of calsw, clkb carried 71 fF of wiring and rose after
VALID had cleared at the falling clock edge, so nor(VALID, clkb) went high
for a moment and the OUT1 reset opened 5 ns after the edge instead of after
the blanking delay. The clock shifter now sits beside the reset gates and
clkb rises 3.9 ns after CLK falls at slow, against 2.0 ns on the schematic.
The block's own bench clears VALID 5 ns after the edge, so this leaves about
1 ns at slow. In the regulator, VALID clears only after the comparator's own
clock gate and level shifter have reset its latch: in a start-up of the whole
circuit on the extracted leaves at slow (a scratch copy of the start-up deck
that stops after the search), clkb rose 5.85 ns after each falling clock edge
of the search and VALID cleared 4.5 ns after clkb.

While that draft was extracted, two Metal3 shapes of different nets
overlapped, and Magic's netlist writer ran for more than 13 minutes at full
load instead of reporting the short. The run was stopped and the overlap
removed.

Operating points with the comparator and calsw extracted
--------------------------------------------------------

The first regulator sign-off with every leaf extracted lost seven runs to
operating points with no solution: load regulation and noise at tt, PSRR at
tt and 10 mA, phase margin at fast and 2.5 V at 0.1 mA and 1 mA, and the
held-code operating points of tt trim samples 5 and 10. With either the
comparator or calsw taken back to its schematic, the same decks converged.
Dynamic gmin stepping, true gmin stepping and source stepping all failed,
and the transient operating point that ngspice tries last then ended with
the 1 uF output capacitor still charging (at fast, VOUT at 0.59 V with
37 mA through the ESR), which is no DC solution. Giving the load regulation
deck run mode's logic levels as nodesets (benches/run_state.inc) solved its
10 mA point. The phase margin deck still failed with them, and with 100 gmin
and source steps, and converged with the KLU solver, so every deck of the
regulator now runs with KLU. The noise deck must keep the sparse solver,
because ngspice has no noise analysis with KLU, and converged once the
nodesets also held run high, the bias cell on and the limit's sense at VIN.

The divider's sense path outside the loop
-----------------------------------------

The pass block as first drawn fed the divider's top from a Metal3 sense line
that started under the VOUT label at the middle of the collector, through a
single TopVia1, four Via4 and four Via3 cuts, about 155 squares of 0.4 um
Metal3, and one Via2 and one Via1 to each divider end on a 0.3 um Metal2
track. By the kit LEF's sheet and cut resistances that path is about 80 ohm,
so the divider's 40 uA dropped about 3.2 mV in it, and the core's plate added
0.21 mV at 10 mA from the collector to the pin. Both lay outside the loop and
outside the calibration, and a capacitance-only extraction cannot show them.
The core's FBD landing, at the left end of the divider's FBD track, also read
FBD about 0.29 mV low (20 uA over 14.4 ohm of track), about 0.58 mV at VOUT.

The divider's VOUT ends now sit under a strap of their own with 78 cuts of
each via at each end, the core runs a 20 um Metal4 sense line to it from the
VOUT pin, and FBD is taken from a line of its own that taps the track where
it carries no current. The sense path is 1.47 ohm, 59 uV at 40 uA, and the
drop from the drains to the pin (0.48 mV at 10 mA) is inside the loop.
