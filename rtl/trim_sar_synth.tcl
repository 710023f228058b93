# synthesis of the trim logic to yosys's own gates, for event-driven simulation in ngspice
yosys read_slang rtl/trim_sar.sv
yosys synth -top trim_sar -flatten
yosys dfflegalize -cell {$_DFF_NN0_} 01 -cell {$_DFF_NN1_} 01
yosys abc -g AND,NAND,OR,NOR,ANDNOT,ORNOT
yosys opt_clean
yosys check -assert
yosys stat
yosys write_json build/rtl/trim_sar.json
