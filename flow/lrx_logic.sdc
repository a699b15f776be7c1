# ------------------------------------------------------------------------------------------
# lrx_logic.sdc   timing constraints of the training logic (ps, fF)
# ------------------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period_1g5  666.667
set period_word [expr {4 * $period_1g5}]

# ---- clocks ----
create_clock -name clk_1g5 -period $period_1g5 [get_ports clk_1g5]

# The word clock is clk_1g5 divided by four in the gearbox. It is created on the root buffer
# that the flow places after the divider's register (word_clock.tcl), so its constraints are
# read once that buffer exists.
set word_root [get_pins -quiet word_clock_root/Y]
if {[llength $word_root]} {
    create_generated_clock -name clk_word -source [get_ports clk_1g5] -divide_by 4 $word_root
}

# The forwarded word clock at its port is created once the tree is built, because the tree
# builder stops on a second clock along the same tree (CTS-0114).
if {[llength $word_root] && [info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name clk_word_out -source $word_root -divide_by 1 [get_ports clk_word]
}

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drive and load ----
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# ---- deserialiser words ----
# dq and eq leave lrx_deser's load flip-flops after the falling edge of clk_1g5 and are
# sampled on the next rising edge. The deserialiser's capture rows close at every corner
# (capture_setup at least 34.3 ps and capture_hold at least 0.97 ps after the flip-flop's own
# 14 ps and 3 ps), so every decision is whole when the load clock fires. The change then
# follows the falling edge by the load flip-flop's clock-to-output and the load clock's lead
# or lag on clk_1g5 (25.4 ps against 36.3 ps at ss, design notes 3.4), about 50 ps, which
# the budget doubles to 100 ps; the earliest change is taken at the edge itself.
set deser_inputs [get_ports {dq[*] eq[*]}]
set outside_1g5  [at_mean_arrival clk_1g5]
set_input_delay {*}$outside_1g5 -clock_fall -max 100 $deser_inputs
set_input_delay {*}$outside_1g5 -clock_fall -min 0   $deser_inputs

# ---- reset ----
# rst_n is asserted at once and released through the two-flop synchroniser on clk_1g5, so
# its path is bounded by half a clk_1g5 period and has no hold check.
set_input_delay -clock clk_1g5 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency [expr {$period_1g5 / 2}] -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

if {[llength $word_root]} {
    # ---- gearbox and reset to word domain ----
    # The word registers load on the clk_1g5 edge on which clk_word falls, and the reset is
    # released two clk_1g5 edges before the first rising clk_word, so the word domain sees
    # either change two clk_1g5 cycles after it and two before the next one. The setup and
    # recovery checks are moved back one launch cycle, and the hold and removal checks
    # forward to the next change, two cycles after the capture edge.
    set word_launch [get_cells {gearbox.data_word* gearbox.error_word* reset_sync[1]*}]
    set_multicycle_path -setup -start 2 -from $word_launch -to [get_clocks clk_word]
    set_multicycle_path -hold  -start 3 -from $word_launch -to [get_clocks clk_word]

    set outside_word [at_mean_arrival clk_word]

    # ---- register interface ----
    # The host runs on clk_word. It is given 60 % of the word period for its own launch and
    # wire, both ways.
    set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
    set_input_delay  {*}$outside_word -max [expr {0.6 * $period_word}] $register_inputs
    set_input_delay  {*}$outside_word -min 0 $register_inputs
    set_output_delay {*}$outside_word -max [expr {0.6 * $period_word}] [get_ports {reg_rdata[*]}]
    set_output_delay {*}$outside_word -min 0 [get_ports {reg_rdata[*]}]

    # ---- codes to the analog part ----
    # The codes are static levels that the analog part reads only after SETTLE words. Each
    # must still settle within one word period, so the analog wiring is given half of it.
    set code_outputs [get_ports {ctle_code[*] gain_code[*] tap1_w[*] tap2_w[*] trim_a[*] trim_b[*]
                                 err_a[*] err_b[*] cal_en err_en}]
    set_output_delay {*}$outside_word -max [expr {0.5 * $period_word}] $code_outputs
    set_output_delay {*}$outside_word -min 0 $code_outputs
}
