* phase_gen
.subckt phase_gen_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends phase_gen_inv

.subckt phase_gen_nand2 a b y vdd vss wn=1 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.29}
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.29} ps={2*wn+0.58}
.ends phase_gen_nand2

.subckt phase_gen_nand3 a b c y vdd vss wn=2 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a s1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.29}
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.29} ps={wn+0.29}
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.29} ps={2*wn+0.58}
.ends phase_gen_nand3

.subckt phase_gen_nor2 a b y vdd vss wn=1 wp=2
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.29} ps={2*wp+0.58}
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.29}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends phase_gen_nor2

.subckt phase_gen clk_i cs_q we_q sensed pre_b wl_early wl_en rd wen vdd vss

* access selects, settled while the clock is low
xwe_b we_q we_b vdd vss phase_gen_inv
xread_b cs_q we_b read_b vdd vss phase_gen_nand2

* replica enable, two gates from the clock
* clock on the top device
xwl_en_n clk_i cs_q wl_en_n vdd vss phase_gen_nand2 wn=2 wp=2
* wl_early: the replica row in se_delay and the first delay stage
xwl_early wl_en_n sensed wl_early vdd vss phase_gen_nor2 wn=1 wp=4

* row enable
* The rows start four gates after the replica row, so that the sense path (replica row,
* starved stage, iso driver) closes isolation at code 0 as the far word line starts to rise.
* The delay is in plain gates, as the sense path is, so it scales with it over supply and
* temperature. sensed reaches the rows past it, so the word line still falls one gate
* after the sense moment.
* small first stage, a light load on wl_early; then tapered up to the nor's 24 um of gates
xlate1 wl_early late1 vdd vss phase_gen_inv wn=0.5 wp=1
xlate2 late1 late2 vdd vss phase_gen_inv wn=1 wp=2
xlate3 late2 late_n vdd vss phase_gen_inv wn=3 wp=6
* wl_en: 16 final nand inputs, the replica row of pre_b and 40 um of line
xwl_en late_n sensed wl_en vdd vss phase_gen_nor2 wn=8 wp=16

* precharge release
* pre_b rises with the clock but falls only after a replica row, driven from wl_en like
* every row, has dropped its word line. The nand and driver are a row's, so row_n rises
* exactly as a row's n1 does.
xrow_n wl_en vdd vdd row_n vdd vss phase_gen_nand3 wn=0.42 wp=1
xrow row_n row vdd vss phase_gen_inv wn=1 wp=2
* a quarter of the load of a row
xrow_load1 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load2 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load3 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load4 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load5 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load6 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load7 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrow_load8 vss row vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold1 row hold1 vdd vss phase_gen_inv
xhold2 hold1 hold vdd vss phase_gen_inv
xpre_n clk_i hold pre_n vdd vss phase_gen_nor2 wn=2 wp=4
* pre_b: about 100 um of precharge gates
xpre_b pre_n pre_b vdd vss phase_gen_inv wn=3 wp=10

* read phase
* rd comes from the node that releases pre_b, so it rises as precharge ends. It falls with
* the clock in a read because sensed has dropped the replica row by then.
* about 30 fF of se_delay gates
xrd pre_n read_b rd vdd vss phase_gen_nor2 wn=2 wp=8

* write enable: 32 write-driver gates of 2 um
xwen_n clk_i cs_q we_q wen_n vdd vss phase_gen_nand3
xwen wen_n wen vdd vss phase_gen_inv wn=3 wp=8
.ends phase_gen
