phase_gen: precharge, read phase, isolation and word-line ordering at both clock edges

vsupply vdd 0 {vdd}
vground vss 0 0

* read, write, read, idle, write, read, read, through kit buffers with 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
va0 a0_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd})
va1 a1_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd})
va2 a2_src 0 pwl(0 0 11n 0 11.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd})
va3 a3_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd})
vcs cs_src 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd})
vwe we_src 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
xclk_drive clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xclk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xa0_drive a0_src vss vss vdd vdd a0_in sky130_fd_sc_hd__buf_2
xa1_drive a1_src vss vss vdd vdd a1_in sky130_fd_sc_hd__buf_2
xa2_drive a2_src vss vss vdd vdd a2_in sky130_fd_sc_hd__buf_2
xa3_drive a3_src vss vss vdd vdd a3_in sky130_fd_sc_hd__buf_2
xcs_drive cs_src vss vss vdd vdd cs_in sky130_fd_sc_hd__buf_2
xwe_drive we_src vss vss vdd vdd we_in sky130_fd_sc_hd__buf_2

* input latches, open while the clock is low
xa0 a0_in clk_i vss vss vdd vdd a0 sky130_fd_sc_hd__dlxtn_1
xa1 a1_in clk_i vss vss vdd vdd a1 sky130_fd_sc_hd__dlxtn_1
xa2 a2_in clk_i vss vss vdd vdd a2 sky130_fd_sc_hd__dlxtn_1
xa3 a3_in clk_i vss vss vdd vdd a3 sky130_fd_sc_hd__dlxtn_1
xcs cs_in clk_i vss vss vdd vdd cs_q sky130_fd_sc_hd__dlxtn_1
xwe we_in clk_i vss vss vdd vdd we_q sky130_fd_sc_hd__dlxtn_1

* timing path; code 15 fires latest, so a read holds its word line closest to the falling edge
xphase clk_i cs_q we_q sensed pre_b wl_early wl_en rd wen vdd vss phase_gen
xdelay wl_early rd vdd vdd vdd vdd iso se sensed vdd vss se_delay
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder

* word-line loads: 16 columns, half the pass gates see a low cell node
xon0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff0 vdd wl0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl0 wl0 vss 8f
xon1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff1 vdd wl1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl1 wl1 vss 8f
xon2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff2 vdd wl2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl2 wl2 vss 8f
xon3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff3 vdd wl3 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl3 wl3 vss 8f
xon4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff4 vdd wl4 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl4 wl4 vss 8f
xon5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff5 vdd wl5 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl5 wl5 vss 8f
xon6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff6 vdd wl6 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl6 wl6 vss 8f
xon7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff7 vdd wl7 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl7 wl7 vss 8f
xon8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff8 vdd wl8 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl8 wl8 vss 8f
xon9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff9 vdd wl9 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl9 wl9 vss 8f
xon10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff10 vdd wl10 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl10 wl10 vss 8f
xon11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff11 vdd wl11 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl11 wl11 vss 8f
xon12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff12 vdd wl12 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl12 wl12 vss 8f
xon13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff13 vdd wl13 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl13 wl13 vss 8f
xon14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff14 vdd wl14 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl14 wl14 vss 8f
xon15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
xoff15 vdd wl15 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42 m=16
cwl15 wl15 vss 8f

* iso across the array with the isolation pairs of 16 columns, se back with their footers
riso_near iso iso_mid sky130_fd_pr__res_generic_m2 w=0.14 l=30
riso_far iso_mid iso_far sky130_fd_pr__res_generic_m2 w=0.14 l=30
xiso_mid vdd iso_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xiso_far vdd iso_far vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
ciso_mid iso_mid vss 6f
ciso_far iso_far vss 6f
rse_far se se_mid sky130_fd_pr__res_generic_m2 w=0.14 l=30
rse_near se_mid se_near sky130_fd_pr__res_generic_m2 w=0.14 l=30
xse_mid vss se_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xse_near vss se_near vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
cse_mid se_mid vss 6f
cse_near se_near vss 6f

* pre_b and wen gates of 16 columns, and the wires
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=104
xwen_load vss wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
cpre_b pre_b vss 12f
cwen wen vss 12f
cwl_en wl_en vss 8f
crd rd vss 4f
csensed sensed vss 4f
cclk_i clk_i vss 30f

.csparam vdd={vdd}

.control
set num_threads=1
option trtol=1
save clk_i pre_b rd wen iso_far se sensed wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 10p 72n 0 200p
let supply = vdd
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* 1 read, 2 write, 0 idle
compose kind values 1 2 1 0 2 1 1
let rise_margin = 1
let fall_margin = 1
let iso_margin = 1
let rd_margin = 1
let rd_late = 1
let iso_floor = 2 * supply
let dips = 0
let timed = 0
let reads = 0
let wrong = 0
let k = 0
foreach row 3 12 12 5 10 0 15
  let start = 10n * k + 4.5n
  let stop = 10n * k + 9.5n
  let end = 10n * k + 14.5n

  * every access: pre_b up before the word line, word line down before pre_b falls
  if kind[k] > 0
    let released = -1
    let raised = -1
    let dropped = -1
    let restored = -1
    meas tran released when v(pre_b)=$&high rise=1 from=$&start
    meas tran raised when v(wl$row)=$&low rise=1 from=$&start
    meas tran dropped when v(wl$row)=$&low fall=1 from=$&raised
    meas tran restored when v(pre_b)=$&high fall=1 from=$&stop
    if released > 0 & raised > 0 & dropped > 0 & restored > 0
      let timed = timed + 1
      if raised - released < rise_margin
        let rise_margin = raised - released
      end
      if restored - dropped < fall_margin
        let fall_margin = restored - dropped
      end
    end
  end

  * reads: rd after pre_b, iso open before the word line, iso closed from the falling edge on
  if kind[k] = 1
    let pre_b_half = -1
    let rd_half = -1
    let rd_top = -1
    let opened = -1
    let word = -1
    let clock_fall = -1
    meas tran pre_b_half when v(pre_b)=$&half rise=1 from=$&start
    meas tran rd_half when v(rd)=$&half rise=1 from=$&start
    meas tran rd_top when v(rd)=$&high rise=1 from=$&start
    meas tran opened when v(iso_far)=$&low fall=1 from=$&start
    meas tran word when v(wl$row)=$&low rise=1 from=$&start
    meas tran clock_fall when v(clk_i)=$&half fall=1 from=$&start
    if pre_b_half > 0 & rd_half > 0 & rd_top > 0 & opened > 0 & word > 0 & clock_fall > 0
      let reads = reads + 1
      if rd_half - pre_b_half < rd_late
        let rd_late = rd_half - pre_b_half
      end
      if word - rd_top < rd_margin
        let rd_margin = word - rd_top
      end
      if word - opened < iso_margin
        let iso_margin = word - opened
      end
      let closed = 2 * supply
      meas tran closed min v(iso_far) from=$&clock_fall to=$&end
      if closed < iso_floor
        let iso_floor = closed
      end
      if closed < high
        let dips = dips + 1
      end
    end
  end

  * writes and idle cycles: iso closed and sensed low for the whole cycle
  if kind[k] ne 1
    let closed = 2 * supply
    let sensed_peak = 2 * supply
    meas tran closed min v(iso_far) from=$&start to=$&end
    meas tran sensed_peak max v(sensed) from=$&start to=$&end
    if closed < iso_floor
      let iso_floor = closed
    end
    if closed < high
      let dips = dips + 1
    end
    if sensed_peak > low
      let wrong = wrong + 1
    end
  end

  * wen only in writes
  let wen_peak = 2 * supply
  meas tran wen_peak max v(wen) from=$&start to=$&stop
  if kind[k] = 2 & wen_peak < high
    let wrong = wrong + 1
  end
  if kind[k] ne 2 & wen_peak > low
    let wrong = wrong + 1
  end

  let k = k + 1
end

if timed = 6
  let pre_b_before_wl_ns = rise_margin * 1e9
  let wl_low_before_pre_b_ns = fall_margin * 1e9
  echo "pre_b_before_wl_ns = $&pre_b_before_wl_ns"
  echo "wl_low_before_pre_b_ns = $&wl_low_before_pre_b_ns"
else
  echo "phase_gen: only $&timed of 6 accesses timed"
end
if reads = 4
  let rd_after_pre_b_ns = rd_late * 1e9
  let rd_before_wl_ns = rd_margin * 1e9
  let iso_open_before_wl_ns = iso_margin * 1e9
  let iso_min_outside_read_v = iso_floor
  echo "rd_after_pre_b_ns = $&rd_after_pre_b_ns"
  echo "rd_before_wl_ns = $&rd_before_wl_ns"
  echo "iso_open_before_wl_ns = $&iso_open_before_wl_ns"
  echo "iso_min_outside_read_v = $&iso_min_outside_read_v"
  echo "iso_dips = $&dips"
else
  echo "phase_gen: only $&reads of 4 reads timed"
end
echo "phase_wrong = $&wrong"
.endc
.end
