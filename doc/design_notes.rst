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
