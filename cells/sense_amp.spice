* sense_amp
.subckt sense_amp bl blb se iso pre_b q qb vdd vss

* isolation pair on the global iso line, open while iso is low
* 2 um in two fingers around a shared latch-side source. A wider pair lets the latch
* follow its bitline more closely at sf_cold (79 % at 4 um, 88 % at 8 um), but each
* doubling puts about 0.35 pJ more on the iso line every read, more than the read energy
* limit leaves.
xisol bl iso latch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
xisor blb iso latch_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29

* cross-coupled pull-downs, two fingers each
* 1 um2 each for matching; 2.8/0.36 puts less drain on the latch nodes than 4/0.25
xpdl latch latch_b tail vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.36 ad=0.406 as=0.406 pd=3.38 ps=3.38
xpdr latch_b latch tail vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.36 ad=0.406 as=0.406 pd=3.38 ps=3.38

* cross-coupled pull-ups: near minimum, they only restore the winning node
* xpul is 10 % wider. Without it a noiseless transient with no split hangs at ss_cold and
* sf_cold with q and qb both low until se falls. A wider pull-down does not serve, since its
* gate also takes a smaller share of the iso kick and the two effects cancel.
xpul latch latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.46 l=0.15 ad=0.133 as=0.133 pd=1.5 ps=1.5
xpur latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* footer on the global se line: 1 um resolves 60 mV in 0.25 ns at ss_cold
xfoot tail se vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch precharge while pre_b is low: minimum, it has the whole low phase
xprel latch pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprer latch_b pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Outputs are buffered because the data latch loads q and qb unequally, by the state it
* holds, which gave 23 mV of offset on bare latch nodes.
* first stage: minimum, trips below the dip of the winning node (0.77 V at ss_cold, 2 mV in)
* The latch-side stage is 0.5 um, which gives the amplifier 6 to 16 mV of offset toward a low
* latch node. With no mismatch a split of a few tenths of a millivolt, which the far cell gives
* through a word line still below threshold, would otherwise read back, and calibration would
* take that code as its first pass. Calibration absorbs the offset, since every column has it.
xbufl1n mid latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufl1p mid latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbufr1n mid_b latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr1p mid_b latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage: minimum, two NAND2 inputs and the wire
xbufl2n q mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufl2p q mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr2n qb mid_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbufr2p qb mid_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_amp
