* far column and timing path, for decks with their own .control

.include $ROOT/benches/timing_path.sp

.param stored=1
.param other={1 - stored}

* far column, last on the iso line and first on the se line, and its data latch
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b se iso_far wen d_q q qb vdd_column vss column
.include $ROOT/cells/column.spice
xdout q qb dout vdd_io vss dout_latch
cdout dout vss 5f
xdout_load dout vss vss vdd vdd dout_next sky130_fd_sc_hd__buf_1

* word 15 holds stored and every other cell its opposite
.ic v(xcol.xcell0.q)={vdd * other} v(xcol.xcell0.qb)={vdd * stored}
.ic v(xcol.xcell1.q)={vdd * other} v(xcol.xcell1.qb)={vdd * stored}
.ic v(xcol.xcell2.q)={vdd * other} v(xcol.xcell2.qb)={vdd * stored}
.ic v(xcol.xcell3.q)={vdd * other} v(xcol.xcell3.qb)={vdd * stored}
.ic v(xcol.xcell4.q)={vdd * other} v(xcol.xcell4.qb)={vdd * stored}
.ic v(xcol.xcell5.q)={vdd * other} v(xcol.xcell5.qb)={vdd * stored}
.ic v(xcol.xcell6.q)={vdd * other} v(xcol.xcell6.qb)={vdd * stored}
.ic v(xcol.xcell7.q)={vdd * other} v(xcol.xcell7.qb)={vdd * stored}
.ic v(xcol.xcell8.q)={vdd * other} v(xcol.xcell8.qb)={vdd * stored}
.ic v(xcol.xcell9.q)={vdd * other} v(xcol.xcell9.qb)={vdd * stored}
.ic v(xcol.xcell10.q)={vdd * other} v(xcol.xcell10.qb)={vdd * stored}
.ic v(xcol.xcell11.q)={vdd * other} v(xcol.xcell11.qb)={vdd * stored}
.ic v(xcol.xcell12.q)={vdd * other} v(xcol.xcell12.qb)={vdd * stored}
.ic v(xcol.xcell13.q)={vdd * other} v(xcol.xcell13.qb)={vdd * stored}
.ic v(xcol.xcell14.q)={vdd * other} v(xcol.xcell14.qb)={vdd * stored}
.ic v(xcol.xcell15.q)={vdd * stored} v(xcol.xcell15.qb)={vdd * other}
* the output starts opposite to word 15, as after a failed read of it, so that only a read
* that resolves can return the stored value
.ic v(xdout.one)={vdd * other} v(xdout.zero)={vdd * stored}
