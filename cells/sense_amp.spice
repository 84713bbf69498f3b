* sense_amp
.subckt sense_amp bl blb se iso pre_b q qb vdd vss

* isolation: iso opens the path for a read and se cuts it, so the latch keeps the split
* at se rather than one taken later through the logic that drives iso
* 1 um: the latch nodes lag the bitlines a little, which keeps the decision from falling
* after se at ff_hot
xisol bl iso link vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisor blb iso link_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcutl link cut latch vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcutr link_b cut latch_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up pair: 1 um2 each for matching, long as they only restore the high side
xpul latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpur latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down pair: 1 um2 each, 4/0.25 rather than 2/0.5 for gm at 1.6 V and -40 C
* xpdr is 2.5 % wider, a few millivolts of built-in offset. With no split the latch then
* reads 1 at once rather than hanging until the clock falls, so a read that finds no
* split can never match a checkerboard during calibration.
xpdl latch latch_b tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpdr latch_b latch tail vss sky130_fd_pr__nfet_01v8 w=4.1 l=0.25 ad=1.19 as=0.59 pd=8.78 ps=4.39

* local enable
* The cut gates get a full-swing local edge and the footer fires two stages after them. A
* cut device whose bitline has fallen stays on until its gate nears the supply, and a
* footer that fired during the slow global se edge let that side lose the race. The cut
* reopens only after the footer is off, so an undecided latch never takes the bitlines'
* later split at the falling edge.
xse_bn se_b se vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xse_bp se_b se vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xse_cut_n se_cut se_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xse_cut_p se_cut se_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* cut = se_cut or foot
xcut_np cut_b se_cut vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcut_nf cut_b foot vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcut_pp cut_s se_cut vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.42
xcut_pf cut_b foot cut_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.42 ps=3.94
* drives the two 1 um cut gates
xcut_dn cut cut_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcut_dp cut cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* footer delay
xfd1_n fd1 se_cut vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfd1_p fd1 se_cut vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfd2_n fd2 fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfd2_p fd2 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfd3_n fd3 fd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfd3_p fd3 fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* last stage drives the 4 um footer gate
xfoot_n foot fd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfoot_p foot fd3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
