sense amplifier node capacitances for the energy and bitline-load estimates

* Each node is measured from a 1 A ac current at 100 MHz in the state in which it switches,
* C = Im(I/V) / (2 pi f). The state is held by the supplies at dc and by 1 gohm to each
* internal node, which is open at 100 MHz.
.param iso_level=0 se_level=0 latch_level={vdd} latch_b_level={vdd} tail_level=1.2
.param mid_level=0 mid_b_level=0

xsense bl blb se iso pre_b q qb vdd 0 sense_amp
xdata q qb dout vdd 0 dout_latch
cq q 0 2f
cqb qb 0 2f
cdout dout 0 5f

vdd vdd 0 {vdd}
vbl bl_dc 0 {vdd}
vblb blb 0 {vdd}
rbl bl_dc bl 1g
vpre pre_b 0 {vdd}
viso iso_dc 0 {iso_level}
riso iso_dc iso 1g
vse se_dc 0 {se_level}
rse se_dc se 1g

* state holders
vlatch latch_hold 0 {latch_level}
rlatch latch_hold xsense.latch 1g
vlatch_b latch_b_hold 0 {latch_b_level}
rlatch_b latch_b_hold xsense.latch_b 1g
vtail tail_hold 0 {tail_level}
rtail tail_hold xsense.tail 1g
vmid mid_hold 0 {mid_level}
rmid mid_hold xsense.mid 1g
vmid_b mid_b_hold 0 {mid_b_level}
rmid_b mid_b_hold xsense.mid_b 1g

* ac probes, one switched on at a time
iprobe_bl 0 bl dc 0 ac 0
iprobe_iso 0 iso dc 0 ac 0
iprobe_se 0 se dc 0 ac 0
iprobe_latch 0 xsense.latch dc 0 ac 0
iprobe_tail 0 xsense.tail dc 0 ac 0
iprobe_mid 0 xsense.mid dc 0 ac 0
iprobe_q 0 q dc 0 ac 0

.control
set num_threads=1
let frequency = 100e6
op
let supply = v(vdd)
set supply_value = $&supply

* bitline load while isolation is open, and the iso gate in that state
alter @iprobe_bl[acmag] = 1
ac lin 1 100meg 100meg
let cap_bitline_ff = 1e15 * imag(1 / v(bl)) / (2 * pi * frequency)
echo "cap_bitline_ff = $&cap_bitline_ff"
alter @iprobe_bl[acmag] = 0
alter @iprobe_iso[acmag] = 1
ac lin 1 100meg 100meg
let cap_iso_open_ff = 1e15 * imag(1 / v(iso)) / (2 * pi * frequency)
echo "cap_iso_open_ff = $&cap_iso_open_ff"
alter @iprobe_iso[acmag] = 0

* isolation closed before the footer: latch node and iso gate
alterparam iso_level=$supply_value
reset
alter @iprobe_iso[acmag] = 1
ac lin 1 100meg 100meg
let cap_iso_closed_ff = 1e15 * imag(1 / v(iso)) / (2 * pi * frequency)
echo "cap_iso_closed_ff = $&cap_iso_closed_ff"
alter @iprobe_iso[acmag] = 0
alter @iprobe_latch[acmag] = 1
ac lin 1 100meg 100meg
let cap_latch_high_ff = 1e15 * imag(1 / v(xsense.latch)) / (2 * pi * frequency)
echo "cap_latch_high_ff = $&cap_latch_high_ff"
alter @iprobe_latch[acmag] = 0
alter @iprobe_tail[acmag] = 1
ac lin 1 100meg 100meg
let cap_tail_ff = 1e15 * imag(1 / v(xsense.tail)) / (2 * pi * frequency)
echo "cap_tail_ff = $&cap_tail_ff"
alter @iprobe_tail[acmag] = 0
alter @iprobe_se[acmag] = 1
ac lin 1 100meg 100meg
let cap_se_ff = 1e15 * imag(1 / v(se)) / (2 * pi * frequency)
echo "cap_se_ff = $&cap_se_ff"
alter @iprobe_se[acmag] = 0

* resolved: latch low, mid high, q low
alterparam se_level=$supply_value
alterparam latch_level=0
alterparam tail_level=0
alterparam mid_level=$supply_value
reset
alter @iprobe_latch[acmag] = 1
ac lin 1 100meg 100meg
let cap_latch_low_ff = 1e15 * imag(1 / v(xsense.latch)) / (2 * pi * frequency)
echo "cap_latch_low_ff = $&cap_latch_low_ff"
alter @iprobe_latch[acmag] = 0
alter @iprobe_mid[acmag] = 1
ac lin 1 100meg 100meg
let cap_mid_ff = 1e15 * imag(1 / v(xsense.mid)) / (2 * pi * frequency)
echo "cap_mid_ff = $&cap_mid_ff"
alter @iprobe_mid[acmag] = 0
alter @iprobe_q[acmag] = 1
ac lin 1 100meg 100meg
let cap_q_ff = 1e15 * imag(1 / v(q)) / (2 * pi * frequency)
echo "cap_q_ff = $&cap_q_ff"
.endc
.end
