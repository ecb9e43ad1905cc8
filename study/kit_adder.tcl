# Kit full adder mapping

yosys -import

if { [info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne "" } {
  set flow_home $::env(FLOW_HOME)
} else {
  set flow_home /opt/orfs/flow
}
set platform $flow_home/platforms/ihp-sg13g2
set liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set abc_script $flow_home/scripts/abc_speed.script
set study [file dirname [file normalize [info script]]]
set output $study/kit_adder_mapped.v

# platform settings from config.mk
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set abc_driver_cell sg13g2_buf_4
set abc_load_in_ff 6.0

# Pass the block's 4.0 ns period as a plain value in ps. The flow's sed reads the
# SDC's "$data_period" instead and gives abc no -D at all, but abc_speed.script has
# no {D} for the value to fill, so the mapping is the same either way.
set abc_clock_period_in_ps 4000

set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# kit cells as blackboxes and whiteboxes
read_liberty -overwrite -setattr liberty_cell -lib $liberty
read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $liberty

# design
read_verilog -defer -sv $study/kit_adder.v
hierarchy -check -top kit_adder
opt_clean -purge

# coarse and fine synthesis
synth -top kit_adder -flatten -run :fine -extra-map $flow_home/platforms/common/lcu_kogge_stone.v
synth -top kit_adder -run fine: -extra-map $flow_home/platforms/common/lcu_kogge_stone.v
chformal -remove
delete t:\$print
opt -purge

# latches and flip-flops
techmap -map $platform/cells_latch.v
dfflibmap -liberty $liberty {*}$dont_use_args
opt
setundef -zero

# Write the ABC constraints to a temporary file, since abc only takes them as a file.
set constr_channel [file tempfile constr_path kit_adder_abc.constr]
puts $constr_channel "set_driving_cell $abc_driver_cell"
puts $constr_channel "set_load $abc_load_in_ff"
close $constr_channel

# cell mapping
abc -script $abc_script -liberty $liberty {*}$dont_use_args -constr $constr_path -D $abc_clock_period_in_ps
file delete $constr_path

# cleanup and ties
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

# report and check
stat -liberty $liberty
check -assert -mapped

# netlist with its header
set body_path $constr_path.v
write_verilog -noattr -noexpr $body_path
set body_channel [open $body_path r]
set body [read $body_channel]
close $body_channel
file delete $body_path

set out_channel [open $output w]
puts $out_channel "// Generated file, do not edit. Remake it with `make kit-adder`."
puts $out_channel "// Script: study/kit_adder.tcl (yosys -c study/kit_adder.tcl)"
puts $out_channel "// Inputs: study/kit_adder.v, $liberty, $abc_script"
puts -nonewline $out_channel $body
close $out_channel
puts "wrote $output"
