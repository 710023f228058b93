Layout
======

Every analog block is drawn from the kit's PCells by a short gdstk script
that shares the row-drawing code of layout/kit.py: the ota (layout/ota.py),
stage2 (layout/stage2.py), the pass block (layout/pass.py), the level shifter
(layout/level_up.py), the comparator (layout/comparator.py) and calsw
(layout/calsw.py). Each passes the kit's DRC and LVS in its own configuration
of kind analog and the project's rule script (scripts/layout_rules.py, LU.b
and wide-metal spacing), and every regulator bench simulates it from its
capacitance extraction. layout/core.py assembles them into the analog core,
which passes DRC, LVS and the rule script as a whole (signoff/core.toml).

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
   * - level_up
     - signoff/level_up.toml
     - delay of either output on either edge, at most 10 ns
     - 728 um2
   * - comparator
     - signoff/comparator.toml
     - smallest input decided right within one clock phase, at most 500 uV
     - 16002 um2
   * - calsw
     - signoff/calsw.toml
     - charge left on OUT1 when the reset opens, at most 0.6 fC
     - 12688 um2
   * - ldo_core
     - signoff/core.toml
     - start-up at 10 mA from the core's own extraction, within 5 mV at tt
     - 236993 um2

The areas are signoff's figures from the CI run at commit e1413ac on 2026-12-26, which gave each block's row
at tt, slow and fast as follows: the open-loop gain as 81.0, 82.2 and
78.0 dB, the capacitance into OUT1 as 98.8, 94.0 and 104.5 fF, the mirror
ratio as 103.1, 100.7 and 105.5, the shifter's delay as 5.2, 7.9 and 4.1 ns,
the comparator's smallest input as 100, 50 and 200 uV, and the charge that
calsw leaves on OUT1 as 0.18, 0.15 and 0.19 fC. The core started, trimmed to
code 31 in 8 cycles and settled within 86.9 us, 0.282 mV from 1.2 V at 10 mA.
The core's area is 65,000 um2 more than the blocks' sum (171,941 um2), most
of it in two empty regions: above calsw left of the ota, and above the pass
block under the VOUT plate.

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

The divider's VOUT ends sit under a Metal3 strap of their own, 124 um by
3.85 um, which reaches the block's top edge apart from the collector and the
plates. The block's two VOUT pieces are joined only by the level above, at
the core's VOUT pin, so the drop in the 10 mA path stays inside the loop. The
block's own FBD line taps the divider's FBD track where it carries no current.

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

The core takes VOUT along the collector's whole 97 um outer edge in
TopMetal1, and its plate adds 1.55 squares to the pin (a relaxation of the
plate as drawn on a 0.5 um grid), so the drains to the pin come to 48.5 mohm,
0.48 mV at 10 mA. That drop is inside the loop, because the divider senses at
the pin. Outside the loop is the sense line alone, 1.47 ohm from the pin to
the divider's VOUT ends (TopVia1 to Via3 at the pin, 67 um of 20 um Metal4,
the pass block's strap and its cuts), which carries only the divider's 40 uA
at tt, 59 uV. layout/core.py prints these figures. The contacts inside the device (about
10 mohm) are part of the device and not counted. Metal1 drain stripes add
under 0.1 mohm.

The current density at 10 mA is within the LEF's figures, which the kit gives
with no temperature, on every layer of the path: Metal1 source stripes and
buses at 0.58 mA/um to 0.84 mA/um against 1 mA/um, Metal2 to Metal5 at most
0.02 mA/um against 2 mA/um, TopMetal1 0.11 mA/um against 15 mA/um, and Via1
2.8 uA a cut against 14.4 uA (the LEF's 0.4 mA/um2 over the cut's area).

The level shifter
-----------------

level_up is drawn once (layout/level_up.py) in three rows: the pull-downs and
the output inverters' NMOS on the substrate, the cross-coupled loads and the
output inverters' PMOS on an NWell at VIN, and the input inverter's PMOS on
its own NWell at VDDL. The comparator places it once and calsw twice, each as
the same GDS cell. A parent takes the cell's geometry without its port labels
(``Drawing.block`` in layout/kit.py), so the parent's LVS sees only the joins
that the parent draws. Its extraction holds about 60 fF of wiring, and its
own bench gave 7.9 ns at slow on the extraction against 3.3 ns on the
schematic.

The comparator
--------------

Every row of the comparator is centred on one axis and mirrored about it: the
preamplifier pair with its tail shared with dummies on TAIL, the two rhigh
loads as eight series units of 2 um by 42.5 um each, with A1 and A2 taken from
the two middle units, and the latch with its reset devices. The latch's PMOS
row holds separate NWells for S1, the latch tail and S2. Nets of the two
halves (OUT1 and VREP, A1 and A2, S1 and S2, OUTP and OUTN) run on mirrored
columns at one track level, so each sees the same neighbours as its twin, and
the cross-coupled OUTP and OUTN lie between two GND shields. The bias resistor
is twelve units of 1 um by 25 um under the mirror that it feeds. Every port
leaves by the top edge on Metal3, OUT1 and VREP straight up from the pair's
gates.

The first extraction decided wrong at 1 to 2 mV, against 100 uV on the
schematic. The causes and fixes are in doc/design_notes.rst.

calsw
-----

calsw's gates stand with each NMOS under its PMOS in two pairs of rows, the
OUT1 reset and blanking gates below and the REF and FBD enables with their
long-channel delays above. The hold switch and the REF and FBD switches are
at the top left, and the OUT1 reset switch shares its OUT1 stripe with its
dummy on the same row, so the charge of both lands on OUT1 alike. The
blanking resistor is twenty rhigh units of 26 um in series beside its MIM
capacitor. The clock shifter sits beside the reset gates and the CAL shifter
at the top. Every port leaves by the top edge on Metal3.

The drawn wiring lengthens the block's timing against the schematic. Its own
bench (benches/calsw.sp, run at the three corners on the extraction and on
the schematic while the block was drawn) gave OUT1 held past the falling
clock edge for 90 ns at fast, 130 ns at tt and 162 ns at slow, against 78,
113 and 141 ns on the schematic, and the break-before-make gap at CAL's fall
as 25.7 to 33.5 ns.

The assembled core
------------------

layout/core.py places the drawn blocks whole (``Drawing.block``, their labels
removed) and joins them on Metal4, Metal5 and TopMetal1 with straight runs
and via stacks onto their ports, without a router. Stage2 lies at the origin
with the ota over it, their OUT1 columns in line, so that OUT1 is one short
trunk. The pass block stands right of stage2 with their bottoms in line, and
the comparator and calsw stand left of them, turned so that the top edges,
where every port of theirs leaves, face the OUT1 trunk. The switch nodes of
calsw (VREP, GATE, FBD, FBA and REF) leave on Metal4 for Metal5 lanes between
calsw and the ota. RUN runs round the comparator and under stage2, and CLK,
CAL, VDDL and VALID join the comparator and calsw over the comparator's logic
end, so that no clock, trim or switch drive runs beside or across OUT1, FBA,
GATE or VREP. The analog nets cross only each other, on adjacent layers.

.. list-table::
   :header-rows: 1

   * - Net
     - Top-level length
   * - OUT1
     - 104 um (trunk 77.5 um, to the comparator 4.1 um, to calsw 22.8 um)
   * - VREP
     - 186 um
   * - GATE
     - 421 um (calsw to stage2 143 um, stage2 to the pass block 277 um)
   * - FBA
     - 45 um

VIN and GND are sized for the short-circuit row's 60 mA from the kit LEF's
current densities. VIN comes from its pin at the bottom edge up two TopMetal1
bars of 39.3 um and plates of Metal2 to Metal5 over the pass block's VIN
spine, 172 mohm or 1.72 mV at 10 mA. GND runs on 5.5 um TopMetal1 strips;
the pass block's ground strap carries only the divider's 40 uA, because the
load current returns outside the core. VOUT leaves by a slotted TopMetal1
plate from the collector's whole edge to the pin at the top edge, with the
divider's sense line under it (output path resistance, above). The pins are
VIN and GND at the bottom edge, VOUT, TRIM0 to TRIM5, HALF and IBIAS at the
top, and REF, VDDL, CLK, CAL and DOUT at the left.

The wiring that the core adds between the blocks is the net's total in the
core's extraction less the blocks' own (scripts/core_wiring.py). It replaced
the estimates that the loop was designed with:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - From the core's extraction
   * - OUT1
     - 20 fF
     - 7.7 fF
   * - VREP
     - 30 fF
     - 12.0 fF
   * - GATE
     - 200 fF
     - 32.3 fF
   * - FBA
     - 15 fF
     - 4.3 fF
   * - FBD
     - none
     - 58.1 fF, of which 38 fF to VOUT, taken to ground in the benches

The benches of the regulator add these values from benches/core_wiring.inc,
because analog/ldo_core.spice is the schematic that the drawn core is checked
against and cannot hold ideal capacitors.

.. image:: core_layout.png
   :width: 100 %
