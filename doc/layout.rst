Layout
======

Three blocks are drawn from the kit's PCells by short gdstk scripts that
share the row-drawing code of layout/kit.py: the ota (layout/ota.py), stage2
(layout/stage2.py) and the pass block (layout/pass.py). Each passes the kit's
DRC and LVS in its own configuration of kind analog and the project's rule
script (scripts/layout_rules.py, LU.b and wide-metal spacing), and every
regulator bench simulates it from its capacitance extraction. The comparator,
calsw and the level shifters are still simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Configuration
     - Row on the block alone
     - Area
   * - ota
     - signoff/ota.toml
     - open-loop gain, at least 70 dB
     - 52131 um2
   * - stage2
     - signoff/stage2.toml
     - capacitance into OUT1 at 10 mA, at most 121.2 fF
     - 32879 um2
   * - pass
     - signoff/pass.toml
     - mirror ratio at 10 mA, 90 to 110
     - 58241 um2

The areas are signoff's figures from the CI run at commit 3282d3d, which gave
the capacitance into OUT1 as 98.8 fF at tt, 94.0 fF at slow and 104.5 fF at
fast, and the mirror ratio as 103.1, 100.7 and 105.5.

stage2
------

The devices lie in rows, each replica beside the device that it copies: the
VREP replica, the common source, its half-width sense copy for the release
sink, the limit's quarter-width copy and the park replica share one row, and
the VIN mirror outputs share the row of their IBOUT reference. Every device up
to 10 um is one finger, as in the schematic, because the models treat each
finger's width on its own. Four 2 um fingers of the common source gave 10 %
more current than its 8 um finger at tt and 21 % at slow.

Rz is three rhigh rows of w = 1 um and l = 289 um lying along x, as the ota's
constant-gm resistor. OUT1 and the join between the first and second unit stay
at the left-hand end of the rows, so OUT1 carries about 3 fF of wiring. Cz is
one cap_cmim of 71.6 um by 71.6 um beside the rows, a single unit because it
is within the kit's 5625 um2 for one unit. The release sink carries up
to 0.6 mA from VOUT on 2 um Metal3 straps, which leave at the top edge as the
block's own VOUT and GND pins.

.. image:: stage2_layout.png
   :width: 80 %

The pass block
--------------

The pass device is nine rows of 7.5 um by 0.4 um fingers under one NWell on
VIN, with a VIN dummy at each row end. Eight rows hold 22 pass fingers and the
middle row 24, and the diode load's two fingers share their GATE drain at the
centre of the middle row, which is the centroid of the array, so both see the
same gradient. The divider is ten vertical rhigh units of 20 um by 220 um in
the order D A B B A B A A B D, with A the top half and B the bottom half, and
the dummies tied to GND. The divider's own parasitic capacitance puts a pole
on FBD at 14.2 MHz at tt, 9.8 MHz at slow and 21.7 MHz at fast (the pass
block's bench in the same run), at least 30 times the
largest 10 mA crossover of the stability bench.

The divider's top is fed only by its own Metal3 sense line, which starts
under the VOUT label at the middle of the collector's edge and carries the
divider's 40 uA, so the drop in the 10 mA path stays out of the feedback.

.. image:: pass_layout.png
   :width: 80 %

Output path resistance
~~~~~~~~~~~~~~~~~~~~~~

The extraction is of capacitance only, so the drain to VOUT path is sized by
hand from the kit's technology LEF (sheet resistance of each metal and
resistance of each cut) and the drawn geometry. Each drain stripe is widened
to 0.72 um with two columns of 18 Via1 cuts, and plates of Metal2 to TopMetal1
with full via arrays at every level carry the current to a 2 um TopMetal1
collector at the block's edge.

.. list-table::
   :header-rows: 1

   * - Part
     - Squares or cuts
     - Resistance
     - Drop at 10 mA
   * - Via1
     - 3600 cuts of 20 ohm
     - 5.56 mohm
     - 0.056 mV
   * - Via2, Via3 and Via4
     - 9071 cuts of 20 ohm each
     - 6.60 mohm
     - 0.066 mV
   * - TopVia1
     - 2626 cuts of 4 ohm
     - 1.52 mohm
     - 0.015 mV
   * - TopMetal1 strips, current injected along them (R/3)
     - 1.07 to 2.23 squares
     - 1.78 mohm
     - 0.018 mV
   * - TopMetal1 collector
     - 0.020 squares
     - 0.43 mohm
     - 0.004 mV
   * - Total
     -
     - 15.9 mohm
     - 0.159 mV

The total is within the 0.2 mV that the plan allows. It holds when the level
above takes VOUT along the collector's whole 97 um outer edge in TopMetal1, or
lands TopVia2 over the plates. A single connection at the label would add
about 0.5 ohm along the collector. The contacts inside the device (about
10 mohm) are part of the device and not counted. Metal1 drain stripes add
under 0.1 mohm.

The current density at 10 mA is within the LEF's figures, which the kit gives
with no temperature, on every layer of the path: Metal1 source stripes and
buses at 0.58 mA/um to 0.84 mA/um against 1 mA/um, Metal2 to Metal5 at most
0.02 mA/um against 2 mA/um, TopMetal1 0.11 mA/um against 15 mA/um, and Via1
2.8 uA a cut against 14.4 uA (the LEF's 0.4 mA/um2 over the cut's area).
