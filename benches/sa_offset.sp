* sense amplifier input offset by bisection on the bitline split
* Each step sets the split with alterparam and reruns the same sample, so the mismatch
* draw stays fixed. The lower bitline drops by |split| and the other stays at vdd, as in a
* read. A step whose latch ends with the bl side high counts as a read of 1. The latch
* nodes decide rather than q and qb, because a small split at ss_cold can leave both
* buffered outputs high at the end of the step.

.param split=0
.param drop_bl={max(0, -split)}
.param drop_blb={max(0, split)}

xsense bl blb se iso pre_b q qb vdd 0 sense_amp

vdd vdd 0 {vdd}

* bitlines: 20 fF each as in column_rw without this amplifier, fed through 5 kohm
vbl bl_src 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - drop_bl})
vblb blb_src 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - drop_blb})
rbl bl_src bl 5k
rblb blb_src blb 5k
cbl bl 0 20f
cblb blb 0 20f

* controls through kit buffers
vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd})
viso iso_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd})
vse se_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
xbpre pre_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbiso iso_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xbse se_src 0 0 vdd vdd se sky130_fd_sc_hd__buf_2

* next stage
xdata q qb dout vdd 0 dout_latch

.control
set num_threads=1
save q qb se vdd xsense.latch xsense.latch_b

* range check: the ends must read 0 and 1
alterparam split=-0.1
reset
tran 5p 3.5n
let half_value = v(vdd)[0] / 2
set half = $&half_value
let end = length(time) - 1
let bracketed = v(xsense.latch)[end] lt v(xsense.latch_b)[end]
set low_ok = $&bracketed
destroy all
alterparam split=0.1
reset
tran 5p 3.5n
let end = length(time) - 1
let bracketed = v(xsense.latch)[end] gt v(xsense.latch_b)[end]
set high_ok = $&bracketed
destroy all

* bisection, 12 steps to 0.05 mV
setplot const
let low = -0.1
let high = 0.1
let steps = 0
while steps < 12
  let middle = (low + high) / 2
  set middle_value = $&middle
  alterparam split=$middle_value
  reset
  tran 5p 3.5n
  let end = length(time) - 1
  let reads_one = v(xsense.latch)[end] gt v(xsense.latch_b)[end]
  set reads_one_value = $&reads_one
  destroy all
  setplot const
  if $reads_one_value = 1
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end

* resolve time of a 60 mV split in each direction
alterparam split=0.06
reset
tran 5p 3.5n
meas tran resolve_one trig v(se) val=$half rise=1 targ v(qb) val=$half fall=1 > /dev/null
set resolve_one_value = $&resolve_one
destroy all
alterparam split=-0.06
reset
tran 5p 3.5n
meas tran resolve_zero trig v(se) val=$half rise=1 targ v(q) val=$half fall=1 > /dev/null
set resolve_zero_value = $&resolve_zero
destroy all
setplot const
let resolve_ns = 1e9 * max($resolve_one_value, $resolve_zero_value)
echo "resolve_ns = $&resolve_ns"

if $low_ok = 1 and $high_ok = 1
  let offset_mv = 1000 * (low + high) / 2
  echo "offset_mv = $&offset_mv"
else
  echo "sa_offset: offset outside +-100 mV, no figure"
end
.endc
.end
