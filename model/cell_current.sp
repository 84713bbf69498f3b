cell read current against word-line and bitline voltage

.csparam vdd={vdd}
* q holds 0, so the cell sinks its read current from bl
xcell bl blb wl vdd vss bitcell
vdd vdd 0 {vdd}
vss vss 0 0
vwl wl 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
let top = vdd
let step = vdd / 36
dc vbl 0 $&top $&step vwl 0 $&top $&step
let read = -i(vbl)
wrdata cell_current v(wl) read
.endc
.end
