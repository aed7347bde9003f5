# sd_logic: no clock tree. phi1 and phi2 reach the latch and the register through the kept phase paths
# (keep.tcl), and the tree builder would buffer those paths' nets (it stops on their dont_touch). For the tree
# step alone the clocks are taken away, and cts_post.tcl reads the constraints again before the step writes them.
delete_clock [all_clocks]
