* cell with its input capacitor, logic supply with its decoupling
* the supply starts at supply_start, which every bench sets, and ramps to vdd in 1 us
vsupply supply 0 ac 0 pwl(0 {supply_start} 1u {vdd})
rsupply supply vin 0.5
cin vin 0 1u
vlogic logic 0 {vddl}
rlogic logic vddl 1
clogic vddl 0 1n

* bias current and reference, both noiseless, so the output noise is the regulator's own
ibias 0 ibias 2u
ribias ibias 0 100meg noisy=0
vreference reference 0 0.6
rreference reference ref 1k noisy=0

* ceramic output capacitor and a load that collapses smoothly below 0.2 V
cout vout esr 1u
resr esr 0 10m
bload vout 0 i = {iload} * tanh(v(vout) / 0.05)
