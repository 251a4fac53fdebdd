yosys -import

set liberty $::env(FA_BIT_LIBERTY)
set out $::env(FA_BIT_OUT)
set flow_scripts $::env(FLOW_HOME)/scripts
set synth_args [list -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v]

set dont_use_args {}
foreach cell $::env(DONT_USE_CELLS) {
  lappend dont_use_args -dont_use $cell
}

set constr [open $out.constr w]
puts $constr "set_driving_cell $::env(ABC_DRIVER_CELL)"
puts $constr "set_load $::env(ABC_LOAD_IN_FF)"
close $constr

# design
read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_verilog -defer -sv $::env(FA_BIT_VERILOG)
hierarchy -check -top fa_bit

# coarse and fine synthesis as the platform runs them
synth -flatten -run :fine {*}$synth_args
synth -top fa_bit -run fine: {*}$synth_args
opt -purge

# The flow runs extract_fa only with ADDER_MAP_FILE set, and the generic
# techmap then stands in for the map, turning each $fa back into gates.
if {$::env(FA_BIT_EXTRACT_FA)} {
  extract_fa
  techmap
  opt -fast -purge
}

opt
setundef -zero

# mapping to sg13g2_stdcell
abc -script $flow_scripts/abc_speed.script -liberty $liberty {*}$dont_use_args -constr $out.constr
splitnets
opt_clean -purge
hilomap -singleton -hicell {*}$::env(TIEHI_CELL_AND_PORT) -locell {*}$::env(TIELO_CELL_AND_PORT)
insbuf -buf {*}$::env(MIN_BUF_CELL_AND_PORTS)

# reports
check -assert -mapped
tee -o $out.stat.txt stat -liberty $liberty
tee -q -o $out.stat.json stat -liberty $liberty -json
write_verilog -noattr $out.v

# equivalence of the mapped netlist with the expression
design -reset
read_verilog $::env(FA_BIT_VERILOG)
yosys rename fa_bit gold
read_liberty -ignore_miss_func $liberty
read_verilog $out.v
yosys rename fa_bit gate
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
sat -verify -prove-asserts miter
