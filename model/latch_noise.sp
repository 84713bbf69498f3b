noise held on the latch nodes as isolation closes

* ngspice has no periodic noise, so this is an estimate: the small-signal noise of the latch
* nodes with isolation open and the bitlines on their capacitance, integrated over a band
* far wider than the isolation edge. The bitlines sit at vdd through the precharge devices,
* which sets the bias but not the kT/C total.
xsense bl blb se iso pre_b q qb vdd vss sense_amp
xprecharge bl blb pre_col vdd precharge
cbl bl vss BITLINE_CAP
cblb blb vss BITLINE_CAP
vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vse se 0 0
viso iso 0 0
vpre pre_b 0 {vdd}
vpre_col pre_col 0 0
.options sparse

.control
set num_threads=1
noise v(xsense.latch, xsense.latch_b) vdd dec 20 1e3 1e12
setplot noise2
let latch_noise_uv = onoise_total * 1e6
echo "latch_noise_uv $&latch_noise_uv"
.endc
.end
