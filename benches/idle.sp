yerlatch macro idle: clock stopped low, every input low

.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/core.spice
.include $ROOT/benches/macro_states.sp

vcore vdd_core 0 {vdd}
vbench vdd_bench 0 {vdd}
vcol vdd_core vdd_col 0
vtiming vdd_core vdd_timing 0
vio vdd_core vdd_io 0
vlow low 0 0

* clock and inputs held low through the kit buffers of the macro bench
xdrive_clk low 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
xdrive_cs low 0 0 vdd_bench vdd_bench cs sky130_fd_sc_hd__buf_2
xdrive_we low 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
xdrive_a0 low 0 0 vdd_bench vdd_bench a0 sky130_fd_sc_hd__buf_2
xdrive_a1 low 0 0 vdd_bench vdd_bench a1 sky130_fd_sc_hd__buf_2
xdrive_a2 low 0 0 vdd_bench vdd_bench a2 sky130_fd_sc_hd__buf_2
xdrive_a3 low 0 0 vdd_bench vdd_bench a3 sky130_fd_sc_hd__buf_2
xdrive_d0 low 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2
xdrive_d1 low 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_2
xdrive_d2 low 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_2
xdrive_d3 low 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_2
xdrive_d4 low 0 0 vdd_bench vdd_bench d4 sky130_fd_sc_hd__buf_2
xdrive_d5 low 0 0 vdd_bench vdd_bench d5 sky130_fd_sc_hd__buf_2
xdrive_d6 low 0 0 vdd_bench vdd_bench d6 sky130_fd_sc_hd__buf_2
xdrive_d7 low 0 0 vdd_bench vdd_bench d7 sky130_fd_sc_hd__buf_2
xdrive_d8 low 0 0 vdd_bench vdd_bench d8 sky130_fd_sc_hd__buf_2
xdrive_d9 low 0 0 vdd_bench vdd_bench d9 sky130_fd_sc_hd__buf_2
xdrive_d10 low 0 0 vdd_bench vdd_bench d10 sky130_fd_sc_hd__buf_2
xdrive_d11 low 0 0 vdd_bench vdd_bench d11 sky130_fd_sc_hd__buf_2
xdrive_d12 low 0 0 vdd_bench vdd_bench d12 sky130_fd_sc_hd__buf_2
xdrive_d13 low 0 0 vdd_bench vdd_bench d13 sky130_fd_sc_hd__buf_2
xdrive_d14 low 0 0 vdd_bench vdd_bench d14 sky130_fd_sc_hd__buf_2
xdrive_d15 low 0 0 vdd_bench vdd_bench d15 sky130_fd_sc_hd__buf_2
xdrive_c0 low 0 0 vdd_bench vdd_bench c0 sky130_fd_sc_hd__buf_2
xdrive_c1 low 0 0 vdd_bench vdd_bench c1 sky130_fd_sc_hd__buf_2
xdrive_c2 low 0 0 vdd_bench vdd_bench c2 sky130_fd_sc_hd__buf_2
xdrive_c3 low 0 0 vdd_bench vdd_bench c3 sky130_fd_sc_hd__buf_2

xcore clk cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 c0 c1 c2 c3 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_col vdd_timing vdd_io 0 core

* dout loads as in the macro bench
cdout0 dout0 0 5f
xnext0 dout0 0 0 vdd_bench vdd_bench next0 sky130_fd_sc_hd__buf_1
cdout1 dout1 0 5f
xnext1 dout1 0 0 vdd_bench vdd_bench next1 sky130_fd_sc_hd__buf_1
cdout2 dout2 0 5f
xnext2 dout2 0 0 vdd_bench vdd_bench next2 sky130_fd_sc_hd__buf_1
cdout3 dout3 0 5f
xnext3 dout3 0 0 vdd_bench vdd_bench next3 sky130_fd_sc_hd__buf_1
cdout4 dout4 0 5f
xnext4 dout4 0 0 vdd_bench vdd_bench next4 sky130_fd_sc_hd__buf_1
cdout5 dout5 0 5f
xnext5 dout5 0 0 vdd_bench vdd_bench next5 sky130_fd_sc_hd__buf_1
cdout6 dout6 0 5f
xnext6 dout6 0 0 vdd_bench vdd_bench next6 sky130_fd_sc_hd__buf_1
cdout7 dout7 0 5f
xnext7 dout7 0 0 vdd_bench vdd_bench next7 sky130_fd_sc_hd__buf_1
cdout8 dout8 0 5f
xnext8 dout8 0 0 vdd_bench vdd_bench next8 sky130_fd_sc_hd__buf_1
cdout9 dout9 0 5f
xnext9 dout9 0 0 vdd_bench vdd_bench next9 sky130_fd_sc_hd__buf_1
cdout10 dout10 0 5f
xnext10 dout10 0 0 vdd_bench vdd_bench next10 sky130_fd_sc_hd__buf_1
cdout11 dout11 0 5f
xnext11 dout11 0 0 vdd_bench vdd_bench next11 sky130_fd_sc_hd__buf_1
cdout12 dout12 0 5f
xnext12 dout12 0 0 vdd_bench vdd_bench next12 sky130_fd_sc_hd__buf_1
cdout13 dout13 0 5f
xnext13 dout13 0 0 vdd_bench vdd_bench next13 sky130_fd_sc_hd__buf_1
cdout14 dout14 0 5f
xnext14 dout14 0 0 vdd_bench vdd_bench next14 sky130_fd_sc_hd__buf_1
cdout15 dout15 0 5f
xnext15 dout15 0 0 vdd_bench vdd_bench next15 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save i(vcol) i(vtiming) i(vio)
* An operating point under the .ic states, not uic: from uic the nodes that .ic leaves out
* charge through leakage for well over 200 ns.
tran 100p 40n 0 2n
meas tran col avg i(vcol) from=30n to=40n
meas tran timing avg i(vtiming) from=30n to=40n
meas tran io avg i(vio) from=30n to=40n
meas tran col_early avg i(vcol) from=20n to=30n
let idle_col_ua = col * 1e6
let idle_timing_ua = timing * 1e6
let idle_io_ua = io * 1e6
let settling_pct = 100 * (col_early - col) / col
let idle_ua = idle_col_ua + idle_timing_ua + idle_io_ua
print idle_ua idle_col_ua idle_timing_ua idle_io_ua settling_pct
.endc
.end
