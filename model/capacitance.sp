bitline and latch-node capacitance of the far column

.csparam vdd={vdd}
* Precharge ends at 0.2 ns. With iso high, a 10 uA sink on bl and then on the latch node gives
* each node's capacitance as the current over the slope. In the third run iso falls at 0.3 ns
* as in a read, the sink on bl also draws the latch node and the isolation device's channel,
* and the levels before the sink starts show the kicks of pre_b and iso. A fourth run sinks
* 100 uA, so that the drops of blb and latch_b give each pair's coupling at a read's slope.
xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_b vss iso vss vss q qb vdd vss column
vdd vdd 0 {vdd}
vss vss 0 0
.param iso_low={vdd} bitline_sink=10u latch_sink=0
viso iso 0 pwl(0 {vdd} 0.3n {vdd} 0.36n {iso_low})
vpre pre_b 0 pwl(0 0 0.2n 0 0.25n {vdd})
ibl BITLINE 0 pwl(0 0 0.5n 0 0.51n {bitline_sink})
ilatch LATCH 0 pwl(0 0 0.5n 0 0.51n {latch_sink})

.control
set num_threads=1

* bl alone
tran 2p 4n
meas tran bl_level find v(BITLINE) at=0.48n
let bl_top = bl_level - 0.05
let bl_bottom = bl_level - 0.25
meas tran bl_from when v(BITLINE)=$&bl_top fall=1 from=0.5n
meas tran bl_to when v(BITLINE)=$&bl_bottom fall=1 from=0.5n
let c_bl_ff = 10u * (bl_to - bl_from) / 0.2 * 1e15
echo "c_bl_ff $&c_bl_ff"
wrdata discharge_bitline v(BITLINE)

* latch node alone
alterparam bitline_sink=0
alterparam latch_sink=10u
reset
tran 2p 4n
meas tran latch_level find v(LATCH) at=0.48n
let latch_top = latch_level - 0.05
let latch_bottom = latch_level - 0.25
meas tran latch_from when v(LATCH)=$&latch_top fall=1 from=0.5n
meas tran latch_to when v(LATCH)=$&latch_bottom fall=1 from=0.5n
let c_latch_ff = 10u * (latch_to - latch_from) / 0.2 * 1e15
echo "c_latch_ff $&c_latch_ff"
wrdata discharge_latch v(LATCH)

* bl with isolation open
alterparam bitline_sink=10u
alterparam latch_sink=0
alterparam iso_low=0
reset
tran 2p 4n
meas tran bl_start find v(BITLINE) at=0.48n
meas tran latch_start find v(LATCH) at=0.48n
let open_top = bl_start - 0.05
let open_bottom = bl_start - 0.25
meas tran open_from when v(BITLINE)=$&open_top fall=1 from=0.5n
meas tran open_to when v(BITLINE)=$&open_bottom fall=1 from=0.5n
let c_open_ff = 10u * (open_to - open_from) / 0.2 * 1e15
echo "c_open_ff $&c_open_ff"
echo "bl_start $&bl_start"
echo "latch_start $&latch_start"

* coupling at a read's slope: 100 uA, near a cell's read current, over the first 200 mV of bl
alterparam bitline_sink=100u
reset
tran 1p 1n
meas tran read_level find v(BITLINE) at=0.48n
let read_top = read_level - 0.05
let read_bottom = read_level - 0.25
meas tran read_from when v(BITLINE)=$&read_top fall=1 from=0.5n
meas tran read_to when v(BITLINE)=$&read_bottom fall=1 from=0.5n
meas tran blb_from find v(BITLINE_B) at=$&read_from
meas tran blb_to find v(BITLINE_B) at=$&read_to
meas tran latch_from find v(LATCH) at=$&read_from
meas tran latch_to find v(LATCH) at=$&read_to
meas tran latch_b_from find v(LATCH_B) at=$&read_from
meas tran latch_b_to find v(LATCH_B) at=$&read_to
let k_bitline = (blb_from - blb_to) / 0.2
let k_latch = (latch_b_from - latch_b_to) / (latch_from - latch_to)
echo "k_bitline $&k_bitline"
echo "k_latch $&k_latch"
.endc
.end
