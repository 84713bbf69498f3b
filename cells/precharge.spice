* precharge
.subckt precharge bl blb pre_b vdd

* precharge pair: restores a bitline from 0 V to within 1 mV in 2 ns at ss_cold
xprel bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprer blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalize: shares charge between the lines while the pair pulls up
xeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
