* column write and read of the far cell

.include $ROOT/cells/column.spice

* Sense enable follows the far word line by 0.1 ns. The split is then a few hundred mV, so
* resolve_ns here is not the 60 mV case, which sa_offset times.
.param sense_delay=0.1n

xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b se iso wen d q qb vdd 0 column

vdd vdd 0 {vdd}

* next stage
xdata q qb dout vdd 0 dout_latch

* Clock edges rise at 5, 15, 25, 35 and 45 ns. The accesses are write 1, read, write 0,
* read, and one with no word line for the bitline capacitance.
* far word line, 0.3 ns after the clock edge and low again before precharge
vwl15 wl15_src 0 pwl(0 0 5.3n 0 5.4n {vdd} 9.8n {vdd} 9.9n 0
+ 15.3n 0 15.4n {vdd} 19.8n {vdd} 19.9n 0
+ 25.3n 0 25.4n {vdd} 29.8n {vdd} 29.9n 0
+ 35.3n 0 35.4n {vdd} 39.8n {vdd} 39.9n 0)
vwl_idle wl_idle_src 0 0

* precharge released for the high phase of every cycle
vpre pre_src 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0
+ 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0
+ 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0
+ 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0)

* write enable and data, data set during precharge
vwen wen_src 0 pwl(0 0 5n 0 5.1n {vdd} 9.8n {vdd} 9.9n 0
+ 25n 0 25.1n {vdd} 29.8n {vdd} 29.9n 0)
vd d_src 0 pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)

* sense enable and isolation on reads, and the capacitance access
vse se_src 0 pwl(0 0 {15.3n + sense_delay} 0 {15.4n + sense_delay} {vdd} 20n {vdd} 20.1n 0
+ {35.3n + sense_delay} 0 {35.4n + sense_delay} {vdd} 40n {vdd} 40.1n 0)
viso iso_src 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 {15.3n + sense_delay} 0 {15.4n + sense_delay} {vdd}
+ 35n {vdd} 35.1n 0 {35.3n + sense_delay} 0 {35.4n + sense_delay} {vdd}
+ 45n {vdd} 45.1n 0 50n 0 50.1n {vdd})

* capacitance probe, 20 uA from bl in the last access
isink xcolumn.bl 0 pwl(0 0 46n 0 46.01n 20u 47.5n 20u 47.51n 0)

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

* every cell holds 0, the latch holds 0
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
save wl15 se q qb dout xcolumn.bl xcolumn.blb xcolumn.xcell15.q xcolumn.xcell15.qb vdd
tran 5p 48n
let supply = v(vdd)[0]
let half_value = supply / 2
set half = $&half_value
let cell = v(xcolumn.xcell15.q) - v(xcolumn.xcell15.qb)

* write: far word line at 50% to the cell nodes crossing
meas tran write_one trig v(wl15) val=$half td=5n rise=1 targ cell val=0 td=5n rise=1 > /dev/null
meas tran write_zero trig v(wl15) val=$half td=25n rise=1 targ cell val=0 td=25n fall=1 > /dev/null
let write_ns = 1e9 * max(write_one, write_zero)
echo "write_ns = $&write_ns"

* precharge: 2 ns after the falling clock edge that ends each write
meas tran bl_one find v(xcolumn.bl) at=12n > /dev/null
meas tran blb_one find v(xcolumn.blb) at=12n > /dev/null
meas tran bl_zero find v(xcolumn.bl) at=32n > /dev/null
meas tran blb_zero find v(xcolumn.blb) at=32n > /dev/null
let error_one = max(max(supply - bl_one, supply - blb_one), abs(bl_one - blb_one))
let error_zero = max(max(supply - bl_zero, supply - blb_zero), abs(bl_zero - blb_zero))
let precharge_mv = 1000 * max(error_one, error_zero)
echo "precharge_mv = $&precharge_mv"

* bitline slope over the first 50 mV of each read
let start_level = supply - 0.01
let stop_level = supply - 0.06
set start_level = $&start_level
set stop_level = $&stop_level
meas tran fall_one trig v(xcolumn.blb) val=$start_level td=15n fall=1 targ v(xcolumn.blb) val=$stop_level td=15n fall=1 > /dev/null
meas tran fall_zero trig v(xcolumn.bl) val=$start_level td=35n fall=1 targ v(xcolumn.bl) val=$stop_level td=35n fall=1 > /dev/null
let bitline_slope_mv_per_ps = 50 / (1e12 * max(fall_one, fall_zero))
echo "bitline_slope_mv_per_ps = $&bitline_slope_mv_per_ps"

* split as sense enable crosses 50%
meas tran se_one when v(se)=$half rise=1 > /dev/null
meas tran se_zero when v(se)=$half rise=2 > /dev/null
meas tran bl_se_one find v(xcolumn.bl) at=se_one > /dev/null
meas tran blb_se_one find v(xcolumn.blb) at=se_one > /dev/null
meas tran bl_se_zero find v(xcolumn.bl) at=se_zero > /dev/null
meas tran blb_se_zero find v(xcolumn.blb) at=se_zero > /dev/null
let split_mv = 1000 * min(bl_se_one - blb_se_one, blb_se_zero - bl_se_zero)
echo "split_mv = $&split_mv"

* resolve: sense enable at 50% to the falling output at 50%
meas tran resolve_one trig v(se) val=$half td=15n rise=1 targ v(qb) val=$half td=15n fall=1 > /dev/null
meas tran resolve_zero trig v(se) val=$half td=35n rise=1 targ v(q) val=$half td=35n fall=1 > /dev/null
let resolve_ns = 1e9 * max(resolve_one, resolve_zero)
echo "resolve_ns = $&resolve_ns"

* bitline capacitance from the 20 uA sink, read current from it and the slope
meas tran sink_fall trig v(xcolumn.bl) val=$start_level td=45n fall=1 targ v(xcolumn.bl) val=$stop_level td=45n fall=1 > /dev/null
let bitline_ff = 1e15 * 20e-6 * sink_fall / 0.05
echo "bitline_ff = $&bitline_ff"
let read_current_ua = bitline_ff * bitline_slope_mv_per_ps
echo "read_current_ua = $&read_current_ua"

* data output after each read, sampled before the next read
meas tran dout_one find v(dout) at=34.5n > /dev/null
meas tran dout_zero find v(dout) at=44.5n > /dev/null
let col_errors = (dout_one lt supply / 2) + (dout_zero gt supply / 2)
echo "col_errors = $&col_errors"
.endc
.end
