* sense_amp
.subckt sense_amp bl blb se iso pre_b q qb vdd vss

* isolation: iso opens the path for a read and se cuts it, so the latch keeps the split
* at se rather than one taken later through the logic that drives iso
* 1 um: the latch nodes lag the bitlines a little, which keeps the decision from falling
* after se at ff_hot
xisol bl iso link vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisor blb iso link_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcutl link se latch vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcutr link_b se latch_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up pair: 1 um2 each for matching, long as they only restore the high side
xpul latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpur latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down pair: 1 um2 each, 4/0.25 rather than 2/0.5 for gm at 1.6 V and -40 C
xpdl latch latch_b tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpdr latch_b latch tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29

* footer, turned on through two local stages
* The delay lets the cut devices turn off before the latch draws current, so the latch
* resolves the split that it held at se and takes no more charge from the bitlines.
xse_bn se_b se vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xse_bp se_b se vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfoot_n foot se_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot_p foot se_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as wide as the pair so the tail falls in one gate delay
xfoot tail foot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch precharge and equalize: small, 5 ns of precharge
xprel latch pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprer latch_b pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xeq latch pre_b latch_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Outputs are buffered because the data latch loads q and qb unequally, by the state it
* holds. On the bare latch nodes that gave 23 mV of offset at tt.
* first stage: nmos twice the pmos to trip below the dip of the winning latch node
xbufl1n mid latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufl1p mid latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr1n mid_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufr1p mid_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage: nmos twice the pmos, so q and qb fall early in the rise of mid
xbufl2n q mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufl2p q mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr2n qb mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbufr2p qb mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_amp
