* tussock-rail regulator core

.subckt ldo_core VIN VDDL GND IBIAS REF CLK CAL HALF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT VOUT

xota VIN GND IBIAS REF FBA OUT1 IBOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF ota
xstage2 VIN GND OUT1 GATE IBOUT RUN VREP VOUT stage2
xpass VIN GATE VOUT FBD GND pass
xcomparator VIN VDDL GND OUT1 VREP CLK CAL DOUT VALID comparator
xcalsw VIN VDDL GND CAL CLK VALID GATE FBD FBA REF OUT1 VREP RUN calsw

* estimated wiring between the blocks until the core is drawn; the ota,
* stage2 and the pass block bring their own wiring from their extractions
* gate's 200 fF once stood for the pass array's gate buses too, which the
* pass block's extraction now holds, and stays as a bound on the run from
* stage2 and calsw to the pass block
cwout1 OUT1 GND 20f
cwvrep VREP GND 30f
cwgate GATE GND 200f
cwfba FBA GND 15f

.ends ldo_core
