* precharge
.subckt precharge bl blb pre_b vdd

* precharge pair: a bitline written to 0 V is back within 10 mV 2 ns after the falling
* edge at ss_cold, and no wider, since pre_b switches every cycle
xprel bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprer blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* equalize: shares charge between the lines while the pair pulls up
xeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends precharge
