se_codes: latch split at the footer for every delay code, both stored values

.include $ROOT/benches/far_column.sp
.csparam vdd={vdd}

.control
set num_threads=1
save clk_i iso_far se wl15 dout xdelay.rwl xcol.bl xcol.blb xcol.xsense.latch xcol.xsense.latch_b xcol.xcell15.q vdelay#branch vphase#branch vdecoder#branch
let supply = vdd
let half = supply / 2
let low = supply / 10
let high = supply * 0.9

foreach stored 1 0
  alterparam stored=$stored
  reset
  * reset restores the netlist options, so the truncation-error factor is set after it; the
  * split is read inside a 40 ps iso edge, too fine for the default factor of 7. The operating
  * point goes straight to gmin stepping, since the plain Newton solve fails in nearly every run
  * at the cold corners, after 100 iterations
  option trtol=1 noopiter
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let k = $code
    let v0 = (k - 2 * floor(k / 2)) * supply
    let v1 = (floor(k / 2) - 2 * floor(k / 4)) * supply
    let v2 = (floor(k / 4) - 2 * floor(k / 8)) * supply
    let v3 = floor(k / 8) * supply
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    alter vc2 dc = $&v2
    alter vc3 dc = $&v3
    tran 10p 15n 0 200p

    * word 15 must start at the stored value, or the .ic did not take
    let held = v(xcol.xcell15.q)[0] gt half
    if held ne $stored
      echo "se_read $stored $code none word 15 does not start at $stored"
    end

    * a failed measure keeps its last value, so every one starts at -1
    let first_edge = -1
    let edge = -1
    let opened = -1
    let iso_start = -1
    let iso_top = -1
    let fire = -1
    let replica = -1
    let far = -1
    let dropped = -1
    meas tran first_edge when v(clk_i)=$&half rise=1
    meas tran edge when v(clk_i)=$&half rise=2
    meas tran opened when v(iso_far)=$&low fall=1 from=$&edge
    meas tran iso_start when v(iso_far)=$&low rise=1 from=$&opened
    meas tran iso_top when v(iso_far)=$&high rise=1 from=$&opened
    meas tran fire when v(se)=$&low rise=1 from=$&edge
    meas tran replica when v(xdelay.rwl)=$&half rise=1 from=$&edge
    meas tran far when v(wl15)=$&half rise=1 from=$&edge
    meas tran dropped when v(wl15)=$&half fall=1 from=$&far
    let timed = (first_edge gt 0) & (edge gt 0) & (opened gt 0) & (iso_start gt 0) & (fire gt 0)
    * at the shortest codes sensed can drop the far word line before it reaches half the
    * supply, so the word-line timing of such a read is printed as nan
    let traced = (iso_top gt 0) & (replica gt 0) & (far gt 0) & (dropped gt 0)
    if timed = 0
      echo "se_read $stored $code none an edge was not found"
    end

    * ngspice's continue leaves both loops here, so a failed read falls through to the next
    * code with its figures unprinted
    let good = timed & (held eq $stored)
    if good

    meas tran latch find v(xcol.xsense.latch) at=$&fire
    meas tran latch_b find v(xcol.xsense.latch_b) at=$&fire
    meas tran iso_at_fire find v(iso_far) at=$&fire
    meas tran bl find v(xcol.bl) at=$&iso_start
    meas tran blb find v(xcol.blb) at=$&iso_start
    let first_end = edge - 0.3n
    let last_end = edge + 2.6n
    meas tran dout_first find v(dout) at=$&first_end
    meas tran dout_last find v(dout) at=$&last_end

    * charge over the read cycle of word 0, edge to edge
    meas tran charge_delay integ vdelay#branch from=$&first_edge to=$&edge
    meas tran charge_phase integ vphase#branch from=$&first_edge to=$&edge
    meas tran charge_decoder integ vdecoder#branch from=$&first_edge to=$&edge

    let iso_edge_ps = (iso_top - iso_start) * 1e12
    let iso_level = iso_at_fire / supply
    let lead_ps = (far - replica) * 1e12
    let after_ps = (dropped - iso_top) * 1e12
    let delay_fj = -charge_delay * supply * 1e15
    let phase_fj = -charge_phase * supply * 1e15
    let decoder_fj = -charge_decoder * supply * 1e15
    if traced
      echo "se_read $stored $code $&latch $&latch_b $&bl $&blb $&dout_first $&dout_last $&iso_edge_ps $&iso_level $&lead_ps $&after_ps $&delay_fj $&phase_fj $&decoder_fj"
    else
      echo "se_read $stored $code $&latch $&latch_b $&bl $&blb $&dout_first $&dout_last nan $&iso_level nan nan $&delay_fj $&phase_fj $&decoder_fj"
    end
    end
    destroy all
  end
end
.endc
.end
