* row_decoder
.subckt row_decoder_predecode p q y vdd vss
xpa n1 p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna n1 p s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb s1 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives four final nand inputs
xpy y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xny y n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends row_decoder_predecode

.subckt row_decoder_row p q en wl vdd vss
* wl_en on the top device, the predecoded pair has settled below it
* en pull-up: ends the word line soon after the sense moment, which sets the bitline swing
xpen n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp n1 p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpq n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack: n1 falls sharply onto the driver, so the far word line rises in a few tens of ps
xnen n1 en s1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.18 pd=2.98 ps=1.5
xnp s1 p s2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=1.5 ps=1.5
xnq s2 q vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.35 pd=1.5 ps=2.98
* word-line driver: 32 pass gates and the line, about 35 fF, edge set by n1
xpwl wl n1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nmos at a third of the pmos: the falling word line ends the bitline swing
xnwl wl n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends row_decoder_row

.subckt row_decoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
xpa0 a0_b a0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna0 a0_b a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa1 a1_b a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna1 a1_b a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa2 a2_b a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna2 a2_b a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa3 a3_b a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna3 a3_b a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* predecode a1 a0
xlow0 a0_b a1_b low0 vdd vss row_decoder_predecode
xlow1 a0 a1_b low1 vdd vss row_decoder_predecode
xlow2 a0_b a1 low2 vdd vss row_decoder_predecode
xlow3 a0 a1 low3 vdd vss row_decoder_predecode

* predecode a3 a2
xhigh0 a2_b a3_b high0 vdd vss row_decoder_predecode
xhigh1 a2 a3_b high1 vdd vss row_decoder_predecode
xhigh2 a2_b a3 high2 vdd vss row_decoder_predecode
xhigh3 a2 a3 high3 vdd vss row_decoder_predecode

* final decode and drivers
xrow0 low0 high0 wl_en wl0 vdd vss row_decoder_row
xrow1 low1 high0 wl_en wl1 vdd vss row_decoder_row
xrow2 low2 high0 wl_en wl2 vdd vss row_decoder_row
xrow3 low3 high0 wl_en wl3 vdd vss row_decoder_row
xrow4 low0 high1 wl_en wl4 vdd vss row_decoder_row
xrow5 low1 high1 wl_en wl5 vdd vss row_decoder_row
xrow6 low2 high1 wl_en wl6 vdd vss row_decoder_row
xrow7 low3 high1 wl_en wl7 vdd vss row_decoder_row
xrow8 low0 high2 wl_en wl8 vdd vss row_decoder_row
xrow9 low1 high2 wl_en wl9 vdd vss row_decoder_row
xrow10 low2 high2 wl_en wl10 vdd vss row_decoder_row
xrow11 low3 high2 wl_en wl11 vdd vss row_decoder_row
xrow12 low0 high3 wl_en wl12 vdd vss row_decoder_row
xrow13 low1 high3 wl_en wl13 vdd vss row_decoder_row
xrow14 low2 high3 wl_en wl14 vdd vss row_decoder_row
xrow15 low3 high3 wl_en wl15 vdd vss row_decoder_row
.ends row_decoder
