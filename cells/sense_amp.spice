* sense_amp
.subckt sense_amp bl blb se iso pre_b q qb vdd vss

* isolation pair on the global iso line, open while iso is low
* 2 um so the latch nodes follow the bitlines closely up to the sense moment
xisol bl iso latch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisor blb iso latch_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pull-downs: 1 um2 each for matching, 4/0.25 for gm at ss_cold
* xpdr is 2.5 % wider, a few millivolts of built-in offset, so a latch that sees no split
* resolves at once rather than hanging metastable in a noiseless transient
xpdl latch latch_b tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpdr latch_b latch tail vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.25 ad=1.19 as=0.59 pd=8.78 ps=4.39

* cross-coupled pull-ups: only restore the high side, small to keep the latch nodes light
xpul latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpur latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* footer on the global se line
xfoot tail se vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch precharge and equalize while pre_b is low
xprel latch pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprer latch_b pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xeq latch pre_b latch_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Outputs are buffered because the data latch loads q and qb unequally, by the state it
* holds, which gave 23 mV of offset on bare latch nodes.
* first stage: nmos twice the pmos to trip below the dip of the winning latch node
xbufl1n mid latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufl1p mid latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr1n mid_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufr1p mid_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage: q and qb fall early in the rise of mid
xbufl2n q mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufl2p q mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr2n qb mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufr2p qb mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_amp
