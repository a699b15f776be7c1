# ------------------------------------------------------------------------------------------
# pre_cts.tcl   word clock root kept as a netlist cell
# ------------------------------------------------------------------------------------------
# Placement marks the root buffer as a timing-repair buffer again, and the tree builder then
# skips the word clock (CTS-0105), so the mark is cleared before the tree is built.
[[ord::get_db_block] findInst word_clock_root] setSourceType NETLIST
