* read static noise margin of one bitcell
* Each half of the cell is swept in its own dc run by forcing one storage node of the
* instance through 1 mohm, while the other forcing resistor is altered open. Both curves
* go to wrdata files, and benches/snm_post.py finds the largest square of the smaller lobe.

xcell bl blb wl vdd 0 bitcell

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* node forcing
vforce_q force_q 0 0
rforce_q force_q xcell.q 1m
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
op
let supply = v(vdd)
set top = $&supply

* right half: q forced, qb read
dc vforce_q 0 $top 0.002
wrdata snm_right.txt v(xcell.qb)

* left half: qb forced, q read
alter rforce_q = 1e12
alter rforce_qb = 1m
dc vforce_qb 0 $top 0.002
wrdata snm_left.txt v(xcell.q)
.endc
.end
