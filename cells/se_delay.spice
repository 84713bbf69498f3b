* se_delay
.subckt se_delay_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends se_delay_inv

.subckt se_delay_stack top wl foot vdd vss
* the bitcell read path, pull-down gate held at vdd
xpass top wl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42
xpull mid vdd foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
.ends se_delay_stack

.subckt se_delay_bit x c c_b vdd vss units=1
* switch on while the bit is set, both halves so the capacitor follows x to the trip point
xswp x c_b k vdd sky130_fd_pr__pfet_01v8 w={0.69*units} l=0.15 ad={0.2*units} as={0.2*units} pd={1.38*units+0.58} ps={1.38*units+0.58}
xswn x c k vss sky130_fd_pr__nfet_01v8 w={0.58*units} l=0.15 ad={0.17*units} as={0.17*units} pd={1.16*units+0.58} ps={1.16*units+0.58}
* gate capacitor, about 9 fF a unit, sized for the split two codes above the first pass
xcap vss k vss vss sky130_fd_pr__nfet_01v8 w={2.2*units} l=0.5 ad={0.64*units} as={0.64*units} pd={4.4*units+0.58} ps={4.4*units+0.58}
.ends se_delay_bit

.subckt se_delay wl_early rd c0 c1 c2 c3 iso se sensed vdd vss

* replica row: the final nand of row_decoder
xrep_pen rep_n wl_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_pp rep_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_pq rep_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_nen rep_n wl_early rep_s1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.18 pd=2.98 ps=1.5
xrep_np rep_s1 vdd rep_s2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=1.5 ps=1.5
xrep_nq rep_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.35 pd=1.5 ps=2.98
* driver an eighth of the row's, so rep_n falls well ahead of a row's n1
xrep_pwl rwl rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_nwl rwl rep_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* load: the stacks' pass gates and one more, a sixth of a row for an eighth of its driver
xrep_load vss rwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.061 pd=1.13 ps=1.13

* starved node: reset while rd is low, discharged by four cell read stacks on rwl
* reset: x is up before s1 is reset, or s1 and s2 fight through the precharge
xreset x rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack1 x rwl foot vdd vss se_delay_stack
xstack2 x rwl foot vdd vss se_delay_stack
xstack3 x rwl foot vdd vss se_delay_stack
xstack4 x rwl foot vdd vss se_delay_stack
* foot: no stack current in writes and idle cycles, when the replica row still rises
xfoot foot rd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* keeper from s1: sharpens the trip and holds x low until rd falls
xkeep x s1 foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary code load on x, inverted codes for the switches
xc0_b c0 c0_b vdd vss se_delay_inv
xc1_b c1 c1_b vdd vss se_delay_inv
xc2_b c2 c2_b vdd vss se_delay_inv
xc3_b c3 c3_b vdd vss se_delay_inv
xbit0 x c0 c0_b vdd vss se_delay_bit units=1
xbit1 x c1 c1_b vdd vss se_delay_bit units=2
xbit2 x c2 c2_b vdd vss se_delay_bit units=4
xbit3 x c3 c3_b vdd vss se_delay_bit units=8

* sense chain, domino: s1 is reset low and s2 high while rd is low
xrd_b rd rd_b vdd vss se_delay_inv wn=1 wp=2
* s1: pmos only, so x trips it with no fight from an nmos
* rd_b cuts the pull-up as a read ends: x recharges slowly through its code load, and the
* reset nmos would otherwise fight a pmos still held on by it
xs1_p s1m x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=0.9 pd=12.58 ps=6.3
xs1_e s1 rd_b s1m vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=0.9 as=1.74 pd=6.3 ps=12.58
xs1_reset s1 rd_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak holders keep the floating domino nodes through a long read at ff_hot
xs1_hold s1 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* s2: 40 um of iso driver gates
xs2_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2_reset s2 rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_hold s2 iso vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sensed: to phase_gen, which drops wl_en
* sensed: the wl_en pull-down in phase_gen and 30 um of line
xsensed s2 sensed vdd vss se_delay_inv wn=2 wp=6

* iso driver: high while rd is low, falls as a read starts, rises at the sense moment
* 16 um into 32 isolation gates of 2 um and 60 um of line, folded so the drain is shared
xiso_ps iso s2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.4 as=2.4 pd=16.58 ps=16.58
xiso_pr iso rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack: iso open before the word line rises at ff_hot
xiso_nr iso rd iso_s vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=1.8 as=1.8 pd=12.29 ps=12.29
xiso_ns iso_s s2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=1.8 as=1.8 pd=12.29 ps=12.29

* se: fired when iso is near the supply, armed by sensed and dropped by rd
* Arming by rd alone let det_n fall for a moment as a read began, before iso had fallen, and
* a small se driver passed that as a pulse onto the footers. rd still drops se first at the
* falling edge, because the domino behind sensed resets later, while pre_b opens the latch
* precharge against the footers.
* the series nmos stack against 2 um pmos puts the trip of det_n high
xdet_pi det_n iso vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_ps det_n sensed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_pr det_n rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet_ni det_n iso det_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xdet_ns det_s sensed det_r vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.45 pd=3.3 ps=3.3
xdet_nr det_r rd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
* se driver: 16 footers of 1 um and 60 um of line
xse det_n se vdd vss se_delay_inv wn=2 wp=6
.ends se_delay
