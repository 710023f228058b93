* folded-cascode error amplifier with constant-gm bias and offset trim dac

.subckt ota VIN GND IBIAS REF FBA OUT1 IBOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF

* constant-gm cell, pmos unit matched to the input pair
* gm of the unit is set by rdeg, so gm1 rz in stage2 is a resistor ratio
xmc1 A A VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmc2 B A S2 S2 sg13_hv_pmos w=40u l=2u ng=4
* rdeg is 1 um wide like the rz units, drawn in the same direction
* the narrow strip reads about 3 % higher in sheet value, hence 42.2u and not
* the 43.1u that equal squares would give
xrdeg VIN S2 GND rhigh w=1u l=42.2u
xmc3 A B GND GND sg13_hv_nmos w=4u l=4u ng=1
xmc4 B B GND GND sg13_hv_nmos w=4u l=4u ng=1

* start-up from ibias
* su sits low while the cell is off, so xmst pushes current into b
xmib IBIAS IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1
xmsk SU IBIAS GND GND sg13_hv_nmos w=1u l=4u ng=1
xmsq SU A VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmst B SU VIN VIN sg13_hv_pmos w=0.5u l=10u ng=1

* input pair, 6 uA a side at the unit's density
xmtail T A VIN VIN sg13_hv_pmos w=60u l=2u ng=6
xmp1 FL REF T T sg13_hv_pmos w=30u l=2u ng=3
xmp2 FR FBA T T sg13_hv_pmos w=30u l=2u ng=3

* folding sinks, 10 uA each, long for matching
xmn1 FL B GND GND sg13_hv_nmos w=40u l=8u ng=4
xmn2 FR B GND GND sg13_hv_nmos w=40u l=8u ng=4

* nmos cascodes
xmcn1 DL VCN FL GND sg13_hv_nmos w=20u l=2u ng=2
xmcn2 OUT1 VCN FR GND sg13_hv_nmos w=20u l=2u ng=2

* cascoded pmos mirror, 4 uA a branch
xmpl1 PX DL VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmpl2 PY DL VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmpc1 DL VCP PX VIN sg13_hv_pmos w=20u l=2u ng=2
xmpc2 OUT1 VCP PY VIN sg13_hv_pmos w=20u l=2u ng=2

* cascode gate bias, weak diodes at 1 uA
xmbn1 VCN A VIN VIN sg13_hv_pmos w=5u l=2u ng=1
xmbn2 VCN VCN GND GND sg13_hv_nmos w=1u l=7u ng=1
xmbp1 VCP B GND GND sg13_hv_nmos w=2u l=4u ng=1
xmbp2 VCP VCP VIN VIN sg13_hv_pmos w=1u l=10u ng=1

* bias for stage2, 2 uA sunk
* taken from ibias, not the cell, so the current limit and vrep hold over corners
xmbo IBOUT IBIAS GND GND sg13_hv_nmos w=4u l=4u ng=1

* trim dac reference, 32 units
* the cell's share grows with temperature and the ibias share does not, so
* the lsb stays near 0.7 mV at the input over corners while gm1 follows rdeg
xmdr1 DR B GND GND sg13_hv_nmos w=1u l=4u ng=1
xmdr3 DR IBIAS GND GND sg13_hv_nmos w=1u l=4u ng=1
* 45 fingers of the unit's size, drawn among the units
xmdr2 DR DR VIN VIN sg13_hv_pmos w=90u l=8u ng=5

* binary dac from unit cells, each with its own steering pair
* the pair sits beside its source, so the node between them is a few ff and
* settles within the blanking after a code change; a shared node across the
* array took 400 ns to slew at fast, which the integration then saw
* a high bit sends its current into fr, which lifts out1
* half goes the other way, into fl, so the search rounds instead of truncating
* bit 0
xu0_0 VIN DR VSW TRIM0 FL FR ota_dac_unit
* bit 1
xu1_0 VIN DR VSW TRIM1 FL FR ota_dac_unit
xu1_1 VIN DR VSW TRIM1 FL FR ota_dac_unit
* bit 2
xu2_0 VIN DR VSW TRIM2 FL FR ota_dac_unit
xu2_1 VIN DR VSW TRIM2 FL FR ota_dac_unit
xu2_2 VIN DR VSW TRIM2 FL FR ota_dac_unit
xu2_3 VIN DR VSW TRIM2 FL FR ota_dac_unit
* bit 3
xu3_0 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_1 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_2 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_3 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_4 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_5 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_6 VIN DR VSW TRIM3 FL FR ota_dac_unit
xu3_7 VIN DR VSW TRIM3 FL FR ota_dac_unit
* bit 4
xu4_0 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_1 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_2 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_3 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_4 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_5 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_6 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_7 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_8 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_9 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_10 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_11 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_12 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_13 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_14 VIN DR VSW TRIM4 FL FR ota_dac_unit
xu4_15 VIN DR VSW TRIM4 FL FR ota_dac_unit
* bit 5
xu5_0 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_1 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_2 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_3 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_4 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_5 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_6 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_7 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_8 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_9 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_10 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_11 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_12 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_13 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_14 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_15 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_16 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_17 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_18 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_19 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_20 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_21 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_22 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_23 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_24 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_25 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_26 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_27 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_28 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_29 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_30 VIN DR VSW TRIM5 FL FR ota_dac_unit
xu5_31 VIN DR VSW TRIM5 FL FR ota_dac_unit
* half unit: twice the length gives half the current in weak inversion
xuh VIN DR VSW HALF FR FL ota_dac_half

* switch reference near half of vddl
xmsw1 VSW A VIN VIN sg13_hv_pmos w=2.5u l=2u ng=1
xmsw2 VSW VSW GND GND sg13_hv_nmos w=2u l=4u ng=1

.ends ota

* steering against a fixed gate at vsw, so the select line needs no complement
.subckt ota_dac_unit VIN DR VSW SEL OFF ON
* 16 um2: at 4 um2 the major carry (31 to 32) of one sample in 60 stepped
* 1.5 lsb, and the search left 0.83 mV; four times the area halves that spread
xmu D DR VIN VIN sg13_hv_pmos w=2u l=8u ng=1
xmsa OFF SEL D VIN sg13_hv_pmos w=1u l=0.5u ng=1
xmsb ON VSW D VIN sg13_hv_pmos w=1u l=0.5u ng=1
.ends ota_dac_unit

.subckt ota_dac_half VIN DR VSW SEL OFF ON
* the unit's width at twice its length
xmu D DR VIN VIN sg13_hv_pmos w=2u l=16u ng=1
xmsa OFF SEL D VIN sg13_hv_pmos w=1u l=0.5u ng=1
xmsb ON VSW D VIN sg13_hv_pmos w=1u l=0.5u ng=1
.ends ota_dac_half
