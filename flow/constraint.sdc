# ------------------------------------------------------------------------------
# constraint.sdc    lna_ctrl clock, ports and loads
# ------------------------------------------------------------------------------
set clk_period      31.25
set io_fraction     0.30
set driver_cell     sg13g2_buf_4
set load_pf         0.010

# ---- Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Ports
# The hub launches rx_en, lp, trim and trim_lp and captures en, lp_mode, code
# and ready on the same clock, and spends 30% of the period in its own
# registers and wiring.
set io_delay        [expr {$io_fraction * $clk_period}]
set data_inputs     [get_ports {rx_en lp trim[*] trim_lp[*]}]
set data_outputs    [get_ports {en lp_mode code[*] ready}]

set_input_delay  -clock clk -max $io_delay $data_inputs
set_input_delay  -clock clk -min 0.0       $data_inputs
set_output_delay -clock clk -max $io_delay $data_outputs
set_output_delay -clock clk -min 0.0       $data_outputs

# ---- Reset
# rst_n may rise at any phase of clk and only reaches the synchroniser, whose
# second stage absorbs a late release, so its own path is false. The
# synchronised reset is timed for recovery and removal like data.
set sta_recovery_removal_checks_enabled 1
set_false_path -from [get_ports rst_n]

# ---- Drive and load
set_driving_cell -lib_cell $driver_cell -pin X [all_inputs]
set_load         $load_pf                      [all_outputs]
