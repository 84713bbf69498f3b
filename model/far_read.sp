far column with its timing path, for the model's comparison with transistors

.csparam vdd={vdd}
.include $ROOT/benches/far_column.sp

.control
set num_threads=1
save clk_i iso_far se xcol.bl xcol.blb LATCH LATCH_B
let low = vdd / 10
let half = vdd / 2
alterparam stored=1
reset

* codes are read from the highest down, and the first split under the agreement floor ends the
* reads, since every lower code senses earlier still. The state is a shell variable because a
* vector made after a tran belongs to its plot and goes with destroy all
set reading = 1
foreach code CODES
  if $reading
  let k = $code
  let v0 = (k - 2 * floor(k / 2)) * vdd
  let v1 = (floor(k / 2) - 2 * floor(k / 4)) * vdd
  let v2 = (floor(k / 4) - 2 * floor(k / 8)) * vdd
  let v3 = floor(k / 8) * vdd
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  * straight to gmin stepping, where the plain Newton solve fails at the cold corners
  option trtol=1 noopiter
  tran 10p 15n 0 200p
  let edge = -1
  let iso_start = -1
  let fire = -1
  meas tran edge when v(clk_i)=$&half rise=2
  meas tran iso_start when v(iso_far)=$&low rise=1 from=$&edge
  meas tran fire when v(se)=$&low rise=1 from=$&edge
  meas tran latch find v(LATCH) at=$&fire
  meas tran latch_b find v(LATCH_B) at=$&fire
  meas tran bl find v(xcol.bl) at=$&fire
  meas tran blb find v(xcol.blb) at=$&fire
  echo "far_read $code $&edge $&iso_start $&fire $&latch $&latch_b $&bl $&blb"
  if abs(latch - latch_b) lt FLOOR
    set reading = 0
  end
  destroy all
  end
end
.endc
.end
