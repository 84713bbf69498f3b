isolation device current against its gate, latch-node and bitline voltages

.csparam vdd={vdd}
* The latch node is held by a source at each level, and the other side stays at vdd as in a
* read. Positive current flows from the latch node into bl.
xsense bl blb se iso pre_b q qb vdd vss sense_amp
vdd vdd 0 {vdd}
vss vss 0 0
vse se 0 0
vpre pre_b 0 {vdd}
viso iso 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vlatch xsense.latch 0 {vdd}
vlatch_b xsense.latch_b 0 {vdd}

.control
set num_threads=1
set appendwrite
let top = vdd
let step = vdd / 36
let level = 0
while level le 18
  let v = vdd * (0.4 + 0.6 * level / 18)
  alter vlatch dc = $&v
  dc vbl 0 $&top $&step viso 0 $&top $&step
  wrdata iso_current v(xsense.latch) v(iso) i(vbl)
  destroy all
  let level = level + 1
end
.endc
.end
