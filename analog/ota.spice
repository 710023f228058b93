* folded-cascode error amplifier with constant-gm bias and offset trim dac

.subckt ota VIN GND IBIAS REF FBA OUT1 IBOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 HALF

* constant-gm cell, pmos unit matched to the input pair
* gm of the unit is set by rdeg, so gm1 rz in stage2 is a resistor ratio
xmc1 A A VIN VIN sg13_hv_pmos w=10u l=2u ng=1
xmc2 B A S2 S2 sg13_hv_pmos w=40u l=2u ng=4
xrdeg VIN S2 GND rhigh w=2u l=88u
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
xmdr2 DR DR VIN VIN sg13_hv_pmos w=45u l=4u ng=5

* binary unit sources
xmu0 D0 DR VIN VIN sg13_hv_pmos w=1u l=4u ng=1
xmu1 D1 DR VIN VIN sg13_hv_pmos w=2u l=4u ng=1
xmu2 D2 DR VIN VIN sg13_hv_pmos w=4u l=4u ng=1
xmu3 D3 DR VIN VIN sg13_hv_pmos w=8u l=4u ng=1
xmu4 D4 DR VIN VIN sg13_hv_pmos w=16u l=4u ng=2
xmu5 D5 DR VIN VIN sg13_hv_pmos w=32u l=4u ng=4
* half unit: twice the length gives half the current in weak inversion
xmuh DH DR VIN VIN sg13_hv_pmos w=1u l=8u ng=1

* steering against a fixed gate at vsw, so trim needs no complement
* a high bit sends its current into fr, which lifts out1
* half goes the other way, into fl, so the search rounds instead of truncating
xms0a FL TRIM0 D0 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms0b FR VSW D0 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms1a FL TRIM1 D1 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms1b FR VSW D1 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms2a FL TRIM2 D2 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms2b FR VSW D2 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms3a FL TRIM3 D3 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms3b FR VSW D3 VIN sg13_hv_pmos w=1u l=0.5u ng=1
xms4a FL TRIM4 D4 VIN sg13_hv_pmos w=2u l=0.5u ng=1
xms4b FR VSW D4 VIN sg13_hv_pmos w=2u l=0.5u ng=1
xms5a FL TRIM5 D5 VIN sg13_hv_pmos w=4u l=0.5u ng=1
xms5b FR VSW D5 VIN sg13_hv_pmos w=4u l=0.5u ng=1
xmsha FR HALF DH VIN sg13_hv_pmos w=1u l=0.5u ng=1
xmshb FL VSW DH VIN sg13_hv_pmos w=1u l=0.5u ng=1

* switch reference near half of vddl
xmsw1 VSW A VIN VIN sg13_hv_pmos w=2.5u l=2u ng=1
xmsw2 VSW VSW GND GND sg13_hv_nmos w=2u l=4u ng=1

.ends ota
