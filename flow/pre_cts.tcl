# UNGATED CLOCK
# CLK toggles in sleep, so each buffer on it ahead of the clock gate draws
# current there (a clkbuf_16 takes about 2.4 uA at ff, 1.98 V and 85 C). The
# tree is built only on the gated net that clocks the flops, and CLK drives
# the latch and the AND gate directly.
set gated {}
foreach net [get_nets -of_objects [all_registers -edge_triggered -clock_pins]] {
  lappend gated [get_full_name $net]
}
set gated [lsort -unique $gated]
if {[llength $gated] != 1} {
  error "pre_cts: the flops are clocked by [llength $gated] nets, not by one gated net: $gated"
}
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets -clk_nets [lindex $gated 0]]
