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

Whole-circuit transients stopped with 'timestep too small' at the first
decisions. The logic supply had 1 ohm of source resistance and only femtofarads
on it, and the input capacitor had a 10 mOhm series resistor on VIN, both very
stiff nodes. The benches now decouple VDDL with 1 nF and put the 1 uF input
capacitor directly on VIN. The simulator integrates with the gear method at a
relative tolerance of 1e-4 and a maximum step of 0.3 us. The clock source stops
after a fixed number of pulses, because each clock edge forced small time
steps long after the search had ended.

This is not fully solved. Some mismatch samples and corners still stop, always
within a few nanoseconds of a clock edge while the search runs. In a stopped
run, removing the co-simulated logic, or changing any bridge delay, edge rate
or tolerance, lets the same run finish, so no single element was found to be
the cause. The stopped runs are listed in signoff/pending.

One analysis per co-simulation
------------------------------

An operating point after the search transient restarts d_cosim, which then
reports no ports and voids the run. The trim bench therefore reads its three
loads in the same transient as the search.
