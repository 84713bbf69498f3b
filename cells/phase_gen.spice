* phase_gen
.subckt phase_gen_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clock on the top device
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phase_gen_nand3

.subckt phase_gen_nor2 a b y vdd vss wn=2 wp=4
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends phase_gen_nor2

.subckt phase_gen_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends phase_gen_inv

.subckt phase_gen clk_i cs_q we_q se pre_b wl_en wen start iso vdd vss

* access gates
xwe_b we_q we_b vdd vss phase_gen_inv
xwl_en_n clk_i cs_q clk_late wl_en_n vdd vss phase_gen_nand3
xstart_n clk_i cs_q we_b start_n vdd vss phase_gen_nand3
xwen_n clk_i cs_q we_q wen_n vdd vss phase_gen_nand3

* word-line enable
* Four stages hold the word line back so that the sense amplifier samples before any split
* at code 0. They sit on the clock input alone, so wl_en still falls two gates after clk_i.
* The address latches open on that edge, and a late wl_en lets the next row's word line
* rise onto bitlines that the last read has discharged.
xclk_d1 clk_i clk_d1 vdd vss phase_gen_inv wn=0.42 wp=0.84
xclk_d2 clk_d1 clk_d2 vdd vss phase_gen_inv wn=0.42 wp=0.84
xclk_d3 clk_d2 clk_d3 vdd vss phase_gen_inv wn=0.42 wp=0.84
xclk_d4 clk_d3 clk_late vdd vss phase_gen_inv wn=0.42 wp=0.84
* wl_en: 16 final nand inputs and the line, about 70 fF. se also drops it, so a read stops
* discharging the bitlines once the latch has its split
xwl_en wl_en_n se wl_en vdd vss phase_gen_nor2 wn=3 wp=12

* start: se_delay reset, release and driver enable gates
xstart start_n start vdd vss phase_gen_inv wn=2 wp=4
* wen: 32 write-driver gates of 2 um
xwen wen_n wen vdd vss phase_gen_inv wn=3 wp=8

* isolation: open for the whole high phase of a read
* iso ignores se, because the sense amplifier cuts its own isolation path at se
xiso_n start_n iso_n vdd vss phase_gen_inv wn=2 wp=4
* iso: 32 isolation gates of 1 um
xiso iso_n iso vdd vss phase_gen_inv wn=4 wp=12

* precharge release
* pre_b rises with the clock but falls only after a replica row, driven from wl_en like
* every row, has dropped its word line
xrow_n wl_en vdd vdd row_n vdd vss phase_gen_nand3
xrow row_n row vdd vss phase_gen_inv wn=0.5 wp=1
* a quarter of a row, driver and load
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
xpre_n clk_i hold pre_n vdd vss phase_gen_nor2 wn=4 wp=6
* pre_b: about 100 um of precharge gates
xpre_b pre_n pre_b vdd vss phase_gen_inv wn=5 wp=20
.ends phase_gen
