* run and record of the macro and walk benches: only the vectors that the figures need
.control
set num_threads=1
save v(clk) v(rst_n) v(ready) v(cal_fail) v(strobe) v(done)
+ v(xcore.iso) v(xcore.se) v(xcore.xarray.xcol15.xsense_latch) v(xcore.xarray.xcol15.xsense_latch_b)
+ v(xcore.xarray.xcol15.bl) v(xcore.xarray.xcol15.blb)
+ v(a0) v(a1) v(a2) v(a3) v(c0) v(c1) v(c2) v(c3) i(vcore) i(vcol) i(vtiming) i(vio)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(compared0) v(compared1) v(compared2) v(compared3) v(compared4) v(compared5) v(compared6) v(compared7) v(compared8) v(compared9)
+ v(first_a0) v(first_a1) v(first_a2) v(first_a3) v(first_b0) v(first_b1) v(first_b2) v(first_b3)

* the sequencer raises done after its last check; the stop time is the
* longest calibration (under 45 cycles) plus the 65-cycle pattern and margin
stop when v(done) > 0.8
* uic starts from the .ic states: an operating point under 544 .ic nodes took 150 s
* of a 500 s run at tt, and the first 15 cycles came out the same without it
tran 100p 1200n 0 1n uic

* the far column, bit 15, is where every split is taken; its nets carry the names of the
* drawn column's flat extraction
set filetype=binary
let iso = v(xcore.iso)
let se = v(xcore.se)
let latch = v(xcore.xarray.xcol15.xsense_latch)
let latch_b = v(xcore.xarray.xcol15.xsense_latch_b)
let bl = v(xcore.xarray.xcol15.bl)
let blb = v(xcore.xarray.xcol15.blb)
write macro.raw v(clk) v(rst_n) v(ready) v(cal_fail) v(strobe) v(done) iso se latch latch_b bl blb
+ v(a0) v(a1) v(a2) v(a3) v(c0) v(c1) v(c2) v(c3) i(vcore) i(vcol) i(vtiming) i(vio)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(compared0) v(compared1) v(compared2) v(compared3) v(compared4) v(compared5) v(compared6) v(compared7) v(compared8) v(compared9)
+ v(first_a0) v(first_a1) v(first_a2) v(first_a3) v(first_b0) v(first_b1) v(first_b2) v(first_b3)
.endc
