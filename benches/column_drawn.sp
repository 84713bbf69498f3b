* drawn column: write and read back the far cell, bitline capacitance

.include $ROOT/cells/column.spice
.include $ROOT/cells/dout_latch.spice

* Isolation closes 0.1 ns after the far word line is up and the footer fires 0.1 ns later, on a
* split of a few hundred mV; the 60 mV case is the macro's and the offset bench's.
.param sense_delay=0.1n

xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b se iso wen d q qb vdd 0 column

vdd vdd 0 {vdd}

* next stage
xdata q qb dout vdd 0 dout_latch

* Clock edges rise at 4, 12, 20 and 28 ns, 8 ns a cycle: write 1, read, write 0, read. The last
* access has no word line and measures the bitline capacitance.
vwl15 wl15_src 0 pwl(0 0 4.3n 0 4.4n {vdd} 7.8n {vdd} 7.9n 0
+ 12.3n 0 12.4n {vdd} 15.8n {vdd} 15.9n 0
+ 20.3n 0 20.4n {vdd} 23.8n {vdd} 23.9n 0
+ 28.3n 0 28.4n {vdd} 31.8n {vdd} 31.9n 0)
vwl_idle wl_idle_src 0 0

* precharge released for the high phase of every cycle
vpre pre_src 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0
+ 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0
+ 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0
+ 28n 0 28.1n {vdd} 32n {vdd} 32.1n 0
+ 36n 0 36.1n {vdd} 40n {vdd} 40.1n 0)

* write enable and data, data set during precharge
vwen wen_src 0 pwl(0 0 4n 0 4.1n {vdd} 7.8n {vdd} 7.9n 0
+ 20n 0 20.1n {vdd} 23.8n {vdd} 23.9n 0)
vd d_src 0 pwl(0 0 1n 0 1.1n {vdd} 17n {vdd} 17.1n 0)

* isolation open from the start of a read to the sense moment, footer after it
viso iso_src 0 pwl(0 {vdd} 12.1n {vdd} 12.2n 0 {12.4n + sense_delay} 0 {12.5n + sense_delay} {vdd}
+ 28.1n {vdd} 28.2n 0 {28.4n + sense_delay} 0 {28.5n + sense_delay} {vdd}
+ 36.1n {vdd} 36.2n 0 40n 0 40.1n {vdd})
vse se_src 0 pwl(0 0 {12.5n + sense_delay} 0 {12.6n + sense_delay} {vdd} 16n {vdd} 16.1n 0
+ {28.5n + sense_delay} 0 {28.6n + sense_delay} {vdd} 32n {vdd} 32.1n 0)

* capacitance probe, 20 uA from bl in the last access
isink xcolumn.bl 0 pwl(0 0 37n 0 37.01n 20u 38.5n 20u 38.51n 0)

* kit buffers between sources and column
xbwl0 wl_idle_src 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbwl1 wl_idle_src 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbwl2 wl_idle_src 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xbwl3 wl_idle_src 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
xbwl4 wl_idle_src 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_2
xbwl5 wl_idle_src 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
xbwl6 wl_idle_src 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_2
xbwl7 wl_idle_src 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_2
xbwl8 wl_idle_src 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_2
xbwl9 wl_idle_src 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_2
xbwl10 wl_idle_src 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbwl11 wl_idle_src 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbwl12 wl_idle_src 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbwl13 wl_idle_src 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbwl14 wl_idle_src 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbwl15 wl15_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xbpre pre_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbse se_src 0 0 vdd vdd se sky130_fd_sc_hd__buf_2
xbiso iso_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xbwen wen_src 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* every cell holds 0, the output latch holds 0
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}
.ic v(xdata.one)=0 v(xdata.zero)={vdd}

.control
set num_threads=1
save wl15 se iso q qb dout xcolumn.bl xcolumn.blb xcolumn.xcell15.q xcolumn.xcell15.qb vdd
tran 5p 40n
let supply = v(vdd)[0]
let half_value = supply / 2
set half = $&half_value
let cell = v(xcolumn.xcell15.q) - v(xcolumn.xcell15.qb)

* write: far word line at 50% to the cell nodes crossing
meas tran write_one trig v(wl15) val=$half td=4n rise=1 targ cell val=0 td=4n rise=1 > /dev/null
meas tran write_zero trig v(wl15) val=$half td=20n rise=1 targ cell val=0 td=20n fall=1 > /dev/null
let write_ns = 1e9 * max(write_one, write_zero)
echo "write_ns = $&write_ns"

* split as isolation starts to close
let closing = 0.1 * supply
set closing = $&closing
meas tran iso_one when v(iso)=$closing td=12.3n rise=1 > /dev/null
meas tran iso_zero when v(iso)=$closing td=28.3n rise=1 > /dev/null
meas tran bl_one find v(xcolumn.bl) at=iso_one > /dev/null
meas tran blb_one find v(xcolumn.blb) at=iso_one > /dev/null
meas tran bl_zero find v(xcolumn.bl) at=iso_zero > /dev/null
meas tran blb_zero find v(xcolumn.blb) at=iso_zero > /dev/null
let split_mv = 1000 * min(bl_one - blb_one, blb_zero - bl_zero)
echo "split_mv = $&split_mv"

* Bitline capacitance from the 20 uA sink over 1 ns inside its pulse. Fixed times, because
* isolation opens before the sink starts and the shared charge moves the bitline first.
meas tran sink_start find v(xcolumn.bl) at=37.2n > /dev/null
meas tran sink_stop find v(xcolumn.bl) at=38.2n > /dev/null
let bitline_ff = 1e15 * 20e-6 * 1e-9 / (sink_start - sink_stop)
echo "bitline_ff = $&bitline_ff"

* data output after each read, sampled before the next access
meas tran dout_one find v(dout) at=19.5n > /dev/null
meas tran dout_zero find v(dout) at=35.5n > /dev/null
let col_errors = (dout_one lt supply / 2) + (dout_zero gt supply / 2)
echo "col_errors = $&col_errors"
.endc
.end
