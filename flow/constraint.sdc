# inval_bist: timing constraints of the March C- controller in front of the INVAL macro.
# Units: ns and pF (the sg13g2_stdcell Liberty). Read by the flow (SDC_FILE) and again by
# flow/report.tcl on the finished layout, one Liberty corner at a time.

current_design inval_bist

# The macro's clock. The macro takes clk straight from this port, so its capture edge is
# the port's rising edge; the controller's registers sit behind the clock tree.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
# clock bounds: 0.2 ns for setup, 0.05 ns for hold, above what the tree itself adds
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads. Every input is driven by a kit buffer (sg13g2_buf_4, as the
# benches drive the macro's clock); the clock port's transition comes from the same cell.
set non_clock_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# macro pins: one kit buffer's input (sg13g2_buf_1 A, 2.3 fF) plus about 2.7 fF of wire
set macro_pin_load 0.005
# a result pin goes to a pad or a register of the system: 10 fF
set result_load 0.010

set macro_ins [get_ports {en we a[*] din[*]}]
set_load $macro_pin_load $macro_ins
set_load $result_load [get_ports {bist_done bist_pass}]

# ---- The macro's pins. The controller launches a, din, en, we on clk's falling edge
# (design review R7); the macro captures them on the next rising edge with a setup
# budget of 0.3 ns and a hold budget of 0.2 ns.
set_output_delay -clock clk -max 0.3 $macro_ins
set_output_delay -clock clk -min -0.2 $macro_ins

# dout: the macro's read data, valid at most 4.0 ns after clk rises (its access limit);
# the controller registers its miscompare on the following falling edge. It holds until the next
# read's access: -min 0 claims none of that.
set_input_delay -clock clk -max 4.0 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {dout[*]}]

# ---- Mission inputs and the test controls. They are launched by the system's registers
# on clk's falling edge, as the controller's own are (R7): the mission path runs through
# the mux straight to the macro's pins, so a rising-edge launch would race the macro's
# capture. Launch: at most 2.0 ns after the falling edge, at least 0.1 ns (a kit
# register's clock-to-output at the fast corner).
set sys_ins [get_ports {m_en m_we m_a[*] m_din[*] bist_en mode}]
set_input_delay -clock clk -clock_fall -max 2.0 $sys_ins
set_input_delay -clock clk -clock_fall -min 0.1 $sys_ins

# rst_n: asserted at any time, released by a reset synchroniser on clk's rising edge,
# half a period before the controller's falling-edge registers see it (recovery and
# removal are checked against the falling edge).
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]

# ---- Results, read by the system on clk's rising edge
set_output_delay -clock clk -max 2.0 [get_ports {bist_done bist_pass}]
set_output_delay -clock clk -min 0.0 [get_ports {bist_done bist_pass}]
