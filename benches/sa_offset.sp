sense amplifier input offset by bisection on the bitline split

* The bitlines float after precharge as in a column, and a source steps each one down through
* 10 fF. Each run alters both sources and reruns the same sample without a reset, so the
* mismatch draw stays fixed. A step whose latch ends with the bl side high reads 1. The
* latch nodes decide, since q and qb can both still be high after a split of microvolts. The
* offset is the bitline split where iso starts to rise, at the boundary that the search finds.
.param step=0
.param drop_bl={max(0, -step)}
.param drop_blb={max(0, step)}

xsense bl blb se iso pre_b q qb vdd 0 sense_amp

vdd vdd 0 {vdd}

* bitlines: the column's precharge, 10 fF of wire and cells to ground and 10 fF to the source
xprecharge bl blb pre_b vdd precharge
cbl bl 0 10f
cblb blb 0 10f
vbl bl_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd - drop_bl})
vblb blb_src 0 pwl(0 {vdd} 0.5n {vdd} 0.6n {vdd - drop_blb})
cbl_source bl_src bl 10f
cblb_source blb_src blb 10f

* precharge released at 0.2 ns
vpre pre_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
xbpre pre_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4

* Isolation opens at 0.3 ns and closes at 1 ns. A kit buffer alone gives about 45 ps at
* ss_cold, so two inverters stand in for the iso driver and give 27 to 34 ps (10-90 %).
viso iso_src 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0 1n 0 1.02n {vdd})
xbiso iso_src 0 0 vdd vdd iso_in sky130_fd_sc_hd__buf_16
xisodrive1p iso_mid iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisodrive1n iso_mid iso_in 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xisodrive2p iso iso_mid vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xisodrive2n iso iso_mid 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
ciso iso 0 4f

* The footer fires from iso through a kit and2, which stands in for the detector at the
* far end of the line and tracks it over corners. The read window gates it.
vread read_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbread read_src 0 0 vdd vdd read sky130_fd_sc_hd__buf_2
xbse iso read 0 0 vdd vdd se sky130_fd_sc_hd__and2_4

* next stage: output latch, q and qb wire, dout into 5 fF and a kit buffer
xdata q qb dout vdd 0 dout_latch
cq q 0 2f
cqb qb 0 2f
cdout dout 0 5f
xnext dout 0 0 vdd vdd next sky130_fd_sc_hd__buf_2
cnext next 0 5f

.csparam supply={vdd}

.control
set num_threads=1
save iso se q qb bl blb xsense.latch xsense.latch_b
* Each run sets its step by altering the two sources. A reset after alterparam reloads the
* deck and costs about half as much as the transient.
let time_stop = 2.4n
set supply_value = $&supply
let half_value = supply / 2
set half = $&half_value
let iso_high_value = 0.9 * supply
let level_value = 0.1 * supply
set iso_high = $&iso_high_value
set level = $&level_value

* range check: the largest steps must read 0 and 1, and se must follow iso at 90 %
let step = -0.5
let bl_end = supply - (abs(step) - step) / 2
let blb_end = supply - (abs(step) + step) / 2
set bl_end_value = $&bl_end
set blb_end_value = $&blb_end
alter @vbl[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $bl_end_value ]
alter @vblb[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $blb_end_value ]
tran 10p $&time_stop
meas tran iso_closing when v(iso)=$level rise=1 > /dev/null
meas tran bl_low find v(bl) at=iso_closing > /dev/null
meas tran blb_low find v(blb) at=iso_closing > /dev/null
let split_low = bl_low - blb_low
set split_low_value = $&split_low
let end = length(time) - 1
let bracketed = v(xsense.latch)[end] lt v(xsense.latch_b)[end]
set low_ok = $&bracketed
destroy all
setplot const
let step = 0.5
let bl_end = supply - (abs(step) - step) / 2
let blb_end = supply - (abs(step) + step) / 2
set bl_end_value = $&bl_end
set blb_end_value = $&blb_end
alter @vbl[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $bl_end_value ]
alter @vblb[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $blb_end_value ]
tran 10p $&time_stop
meas tran iso_closing when v(iso)=$level rise=1 > /dev/null
meas tran iso_closed when v(iso)=$iso_high rise=1 > /dev/null
meas tran se_start when v(se)=$level rise=1 > /dev/null
meas tran bl_high find v(bl) at=iso_closing > /dev/null
meas tran blb_high find v(blb) at=iso_closing > /dev/null
let split_high = bl_high - blb_high
set split_high_value = $&split_high
let iso_edge_ps = 1e12 * (iso_closed - iso_closing)
let iso_to_se_ps = 1e12 * (se_start - iso_closed)
echo "iso_edge_ps = $&iso_edge_ps"
echo "iso_to_se_ps = $&iso_to_se_ps"
let se_late = se_start gt iso_closed
set se_late_value = $&se_late
let end = length(time) - 1
let bracketed = v(xsense.latch)[end] gt v(xsense.latch_b)[end]
set high_ok = $&bracketed
destroy all

* bracket ends with the split that each of them gave
setplot const
let low = -0.5
let high = 0.5
let split_at_low = $split_low_value
let split_at_high = $split_high_value
let coupling = (split_at_high - split_at_low) / 1.0

* Resolve time of a 60 mV split in each direction, se to the falling output. Where the two
* runs read 1 and 0, as their resolve times need, they narrow the bracket to 120 mV of split.
let step_60 = 0.06 / coupling
foreach side 1 -1
  let step = $side * step_60
  let bl_end = supply - (abs(step) - step) / 2
  let blb_end = supply - (abs(step) + step) / 2
  set bl_end_value = $&bl_end
  set blb_end_value = $&blb_end
  alter @vbl[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $bl_end_value ]
  alter @vblb[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $blb_end_value ]
  tran 10p $&time_stop
  if $side = 1
    meas tran resolve trig v(se) val=$half rise=1 targ v(qb) val=$half fall=1 > /dev/null
  else
    meas tran resolve trig v(se) val=$half rise=1 targ v(q) val=$half fall=1 > /dev/null
  end
  set resolve_value = $&resolve
  meas tran iso_closing when v(iso)=$level rise=1 > /dev/null
  meas tran bl_step find v(bl) at=iso_closing > /dev/null
  meas tran blb_step find v(blb) at=iso_closing > /dev/null
  let split = bl_step - blb_step
  set split_value = $&split
  let end = length(time) - 1
  let reads_one = v(xsense.latch)[end] gt v(xsense.latch_b)[end]
  set reads_one_value = $&reads_one
  destroy all
  setplot const
  if $side = 1
    let resolve_one = $resolve_value
  else
    let resolve_zero = $resolve_value
  end
  if $reads_one_value = 1 & step < high
    let high = step
    let split_at_high = $split_value
  end
  if $reads_one_value = 0 & step > low
    let low = step
    let split_at_low = $split_value
  end
end
let resolve_ns = 1e9 * max(resolve_one, resolve_zero)
echo "resolve_ns = $&resolve_ns"

* Bisection on the source step until the bracket spans 0.07 mV of split, 11 steps from
* the narrowed bracket. The split is linear in the step, so the offset is the mean of the
* splits at the two ends, and no run at the middle is made.
let steps = 0
while split_at_high - split_at_low > 0.07e-3 & steps < 16
  let step = (low + high) / 2
  let bl_end = supply - (abs(step) - step) / 2
  let blb_end = supply - (abs(step) + step) / 2
  set bl_end_value = $&bl_end
  set blb_end_value = $&blb_end
  alter @vbl[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $bl_end_value ]
  alter @vblb[pwl] = [ 0 $supply_value 0.5n $supply_value 0.6n $blb_end_value ]
  tran 10p $&time_stop
  meas tran iso_closing when v(iso)=$level rise=1 > /dev/null
  meas tran bl_step find v(bl) at=iso_closing > /dev/null
  meas tran blb_step find v(blb) at=iso_closing > /dev/null
  let split = bl_step - blb_step
  set split_value = $&split
  let end = length(time) - 1
  let reads_one = v(xsense.latch)[end] gt v(xsense.latch_b)[end]
  set reads_one_value = $&reads_one
  destroy all
  setplot const
  if $reads_one_value = 1
    let high = step
    let split_at_high = $split_value
  else
    let low = step
    let split_at_low = $split_value
  end
  let steps = steps + 1
end
let boundary_mv = 500 * (split_at_low + split_at_high)
set boundary_value = $&boundary_mv

if $se_late_value = 0
  echo "sa_offset: se starts before iso reaches 90 %, no figure"
else
  if $low_ok = 1 and $high_ok = 1
    echo "offset_mv = $boundary_value"
  else
    echo "sa_offset: offset outside the range of the source step, no figure"
  end
end
.endc
.end
