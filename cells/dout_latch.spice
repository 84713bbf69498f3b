* dout_latch
.subckt dout_latch q qb dout vdd vss

* set side, one rises when qb falls
* sense inputs at minimum and equal on both sides, so q and qb stay light and matched
xpset one qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnsetin sset qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.105 as=0.122 pd=1.34 ps=1.42
* feedback arrives last, so it sits next to the output
xnset one zero sset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpsetfb one zero vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset side, zero rises when q falls
xpreset zero q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnresetin sreset q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.105 as=0.122 pd=1.34 ps=1.42
xnreset zero one sreset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.105 pd=1.42 ps=1.34
xpresetfb zero one vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* first stage small to keep the latch node light
xnbuf one_b one vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpbuf one_b one vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* driver: 5 fF and a buf_2 input in under 50 ps (20-80 %) at ss_cold
xndrive dout one_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpdrive dout one_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends dout_latch
