# COBLIN controller constraints

current_design coblin_ctrl

# The platform takes the synthesis clock period from the first clk_period or -period line of
# this file, so keep this line first.
set clk_period 62.5

# 16 MHz modulator clock
create_clock -name clk -period $clk_period [get_ports clk]

# Propagate the clock once the tree exists, because these constraints are read again after it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# split the inputs
set bitstream [get_ports bs]
set pins {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ne "bs"} {
    lappend pins $port
  }
}

# BS comes from the comparator, which is clocked from the same pin and decides within 2 ns at
# slow_cold. The clock generator, the SR latch and the wiring are given 3 ns more.
set_input_delay -clock clk -max 5.0 $bitstream
set_input_delay -clock clk -min 0.0 $bitstream

# The other inputs are chip pins with no relation to the clock. Each one passes a two-stage
# synchroniser or clears registers asynchronously, so a quarter of the period is enough.
set_input_delay -clock clk -max [expr {$clk_period / 4}] $pins
set_input_delay -clock clk -min 0.0 $pins

# The outputs set the attenuator switches, the integrator reset and the OVLD pin, which are used
# in the next clock phase, so they must settle within half a period.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]
