* tussock-rail regulator core

.subckt ldo_core VIN VDDL GND IBIAS REF CLK CAL HALF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DOUT VOUT

xota VIN GND IBIAS REF FBA OUT1 IBOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF ota
xstage2 VIN GND OUT1 GATE IBOUT RUN VREP VOUT stage2
xpass VIN GATE VOUT FBD GND pass
xcomparator VIN VDDL GND OUT1 VREP CLK CAL DOUT VALID comparator
xcalsw VIN VDDL GND CAL CLK VALID GATE FBD FBA REF OUT1 VREP RUN calsw

.ends ldo_core
