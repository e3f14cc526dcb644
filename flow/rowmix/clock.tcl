# ----------------------------------------------------------------------------
# clock.tcl  Releases the clock sinks to clock-tree synthesis
# ----------------------------------------------------------------------------
# clock_tree_synthesis moves every sink's clock pin onto a tree net, and ODB
# refuses to disconnect a pin of a dont_touch instance. The timing repair of
# the same step can then also resize or clone a sink, which huft.flow.kept
# reports.
unset_dont_touch [all_registers -cells -clock [all_clocks]]
