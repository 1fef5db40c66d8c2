# CLOCK TREE
# The clock path is built by hand in the RTL and locked, and the tree builder
# fails on locked nets (ODB-0370) or else buffers CLK, LE and RPH. Both
# commands are replaced for this step only, so the stock script runs on.
proc clock_tree_synthesis { args } {
  puts "Clock tree left as built in the RTL"
}
proc repair_clock_inverters { args } {
}
