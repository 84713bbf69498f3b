timing path alone with the far column as its loads

.csparam vdd={vdd}
.include $ROOT/benches/timing_path.sp

* far column's own loads: a cell on each rising word line, its bitlines precharged, since a
* pass gate whose source is a low cell node loads the word line less than one fully inverted;
* its isolation pair, its footer, precharge and latch precharge gates, write-driver enables
xcol_cell0 vdd vdd wl0 vdd vss bitcell
xcol_cell15 vdd vdd wl15 vdd vss bitcell
.nodeset v(xcol_cell0.q)=0 v(xcol_cell0.qb)={vdd} v(xcol_cell15.q)=0 v(xcol_cell15.qb)={vdd}
xcol_iso vdd iso_far vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29 m=2
xcol_foot vss se vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol_pre vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=4
xcol_wen vss wen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.3 ps=4.58 m=2

.control
set num_threads=1
save clk_i wl15 iso_far se
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $code
  let v0 = (k - 2 * floor(k / 2)) * vdd
  let v1 = (floor(k / 2) - 2 * floor(k / 4)) * vdd
  let v2 = (floor(k / 4) - 2 * floor(k / 8)) * vdd
  let v3 = floor(k / 8) * vdd
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  option trtol=1
  tran 10p 15n 0 200p
  wrdata timing_$code v(clk_i) v(wl15) v(iso_far) v(se)
  destroy all
end
.endc
.end
