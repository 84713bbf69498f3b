* timing path of the far-column benches, with the other 15 columns as loads

.param code=0
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}

* supplies, one for each block whose charge is measured
vio vdd_io 0 {vdd}
vphase vdd_phase 0 {vdd}
vdelay vdd_delay 0 {vdd}
vdecoder vdd_decoder 0 {vdd}
vcolumn vdd_column 0 {vdd}
vload vdd 0 {vdd}
vground vss 0 0

* clock and address through kit buffers, 100 ps edges: word 0 read at 1 ns, word 15 at 11 ns
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
xclock_drive clock_source vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xclock clk vss vss vdd_io vdd_io clk_i sky130_fd_sc_hd__clkbuf_4
vaddress address_source 0 pwl(0 0 8n 0 8.1n {vdd})
xaddress_drive address_source vss vss vdd vdd address sky130_fd_sc_hd__buf_2

* static code
vc0 c0_source 0 {vdd * bit0}
vc1 c1_source 0 {vdd * bit1}
vc2 c2_source 0 {vdd * bit2}
vc3 c3_source 0 {vdd * bit3}
xc0 c0_source vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xc1 c1_source vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xc2 c2_source vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xc3 c3_source vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2

* input latches, open while the clock is low
xlatch_a0 address clk_i vss vss vdd_io vdd_io a0 sky130_fd_sc_hd__dlxtn_1
xlatch_a1 address clk_i vss vss vdd_io vdd_io a1 sky130_fd_sc_hd__dlxtn_1
xlatch_a2 address clk_i vss vss vdd_io vdd_io a2 sky130_fd_sc_hd__dlxtn_1
xlatch_a3 address clk_i vss vss vdd_io vdd_io a3 sky130_fd_sc_hd__dlxtn_1
xlatch_cs vdd clk_i vss vss vdd_io vdd_io cs_q sky130_fd_sc_hd__dlxtn_1
xlatch_we vss clk_i vss vss vdd_io vdd_io we_q sky130_fd_sc_hd__dlxtn_1
xlatch_d vss clk_i vss vss vdd_io vdd_io d_q sky130_fd_sc_hd__dlxtn_1

* clock pins of the other 15 data latches
xclock_load_n vss clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xclock_load_p vdd clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.9 ps=1.9 m=15

* timing path
xphase clk_i cs_q we_q sensed pre_b wl_early wl_en rd wen vdd_phase vss phase_gen
xdelay wl_early rd c0 c1 c2 c3 iso se sensed vdd_delay vss se_delay
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss row_decoder

* the other 15 columns on the two word lines that rise, half the pass gates see a low cell node
xon0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=15
xoff0 vdd wl0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=15
cwl0 wl0 vss 8f
xon15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=15
xoff15 vdd wl15 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=15
cwl15 wl15 vss 8f

* iso across the array, 60 um of metal 2 with the isolation pairs of 15 columns along it
riso_near iso iso_mid sky130_fd_pr__res_generic_m2 w=0.14 l=30
riso_far iso_mid iso_far sky130_fd_pr__res_generic_m2 w=0.14 l=30
xiso_mid vdd iso_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=16
xiso_far vdd iso_far vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=14
ciso_mid iso_mid vss 6f
ciso_far iso_far vss 6f

* se back from the far column, footers of 15 columns along it
rse_far se se_mid sky130_fd_pr__res_generic_m2 w=0.14 l=30
rse_near se_mid se_near sky130_fd_pr__res_generic_m2 w=0.14 l=30
xse_mid vss se_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
xse_near vss se_near vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
cse_mid se_mid vss 6f
cse_near se_near vss 6f

* pre_b and wen gates of 15 columns, and the wires
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=44
xwen_load vss wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=60
cpre_b pre_b vss 12f
cwen wen vss 12f

* wires along the decoder and between the timing blocks
cwl_en wl_en vss 8f
crd rd vss 4f
csensed sensed vss 4f
cclk_i clk_i vss 30f
