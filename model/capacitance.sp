bitline and latch-node capacitance of the far column

.csparam vdd={vdd}
* Precharge ends at 0.2 ns. With iso high bl and the latch node float apart, and a 10 uA sink
* on each gives its capacitance as the current over the slope. With iso low the sink on bl
* also draws the latch node and the isolation device's channel.
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_b vss iso vss vss q qb vdd vss column
vdd vdd 0 {vdd}
vss vss 0 0
viso iso 0 {vdd}
vpre pre_b 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibl BITLINE 0 pwl(0 0 0.5n 0 0.51n 10u)
.param latch_sink=10u
ilatch LATCH 0 pwl(0 0 0.5n 0 0.51n {latch_sink})

.control
set num_threads=1
let top = vdd - 0.05
let bottom = vdd - 0.25
tran 2p 4n
meas tran bl_top when v(BITLINE)=$&top fall=1
meas tran bl_bottom when v(BITLINE)=$&bottom fall=1
meas tran latch_top when v(LATCH)=$&top fall=1
meas tran latch_bottom when v(LATCH)=$&bottom fall=1
let c_bl_ff = 10u * (bl_bottom - bl_top) / 0.2 * 1e15
let c_latch_ff = 10u * (latch_bottom - latch_top) / 0.2 * 1e15
echo "c_bl_ff $&c_bl_ff"
echo "c_latch_ff $&c_latch_ff"

alterparam latch_sink=0
reset
alter viso dc = 0
tran 2p 4n
meas tran open_top when v(BITLINE)=$&top fall=1
meas tran open_bottom when v(BITLINE)=$&bottom fall=1
let c_open_ff = 10u * (open_bottom - open_top) / 0.2 * 1e15
echo "c_open_ff $&c_open_ff"
.endc
.end
