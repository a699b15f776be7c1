# ------------------------------------------------------------------------------------------
# word_clock.tcl   root buffer of the word clock, then the constraints
# ------------------------------------------------------------------------------------------
# The divider's register also feeds the gearbox's slot logic, and the tree builder crashes on
# a clock created at a register's own output. A buffer is placed between the register and
# the word clock's sinks, so the clock is created on that buffer alone.
set word_net   [get_nets clk_word]
set registers  [all_registers -clock_pins]
set word_loads {}
foreach pin [get_pins -of_objects $word_net] {
    if {[lsearch -exact $registers $pin] >= 0} { lappend word_loads $pin }
}
lappend word_loads [get_ports clk_word]
puts "word clock root: [llength $word_loads] loads"

# insert_buffer adds a suffix to the name it is given, so the root is renamed after.
set root [insert_buffer -buffer_cell BUFx4_ASAP7_75t_R -net $word_net -load_pins $word_loads \
    -buffer_name word_clock_root]
# The tree builder skips a clock net that a timing-repair buffer drives (CTS-0105), so the
# root is marked as part of the netlist.
set root [sta::sta_to_db_inst $root]
$root rename word_clock_root
$root setSourceType NETLIST
set_dont_touch [get_cells word_clock_root]

read_sdc $::env(LRX_SDC)
