phase_gen: precharge and word-line ordering at both clock edges

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and input sources: read, write, read, idle, write, read, read
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
va0 a0_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd})
va1 a1_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd})
va2 a2_src 0 pwl(0 0 11n 0 11.1n {vdd} 41n {vdd} 41.1n 0 61n 0 61.1n {vdd})
va3 a3_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd})
vcs cs_src 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd})
vwe we_src 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 41n 0 41.1n {vdd} 51n {vdd} 51.1n 0)
xclk clk_src vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_4

* input latches, open while the clock is low
xa0 a0_src clk_i vss vss vdd vdd a0 sky130_fd_sc_hd__dlxtn_1
xa1 a1_src clk_i vss vss vdd vdd a1 sky130_fd_sc_hd__dlxtn_1
xa2 a2_src clk_i vss vss vdd vdd a2 sky130_fd_sc_hd__dlxtn_1
xa3 a3_src clk_i vss vss vdd vdd a3 sky130_fd_sc_hd__dlxtn_1
xcs cs_src clk_i vss vss vdd vdd cs_q sky130_fd_sc_hd__dlxtn_1
xwe we_src clk_i vss vss vdd vdd we_q sky130_fd_sc_hd__dlxtn_1

xphase clk_i cs_q we_q se pre_b wl_en wen start iso vdd vss phase_gen
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
* code 15, the longest that calibration can choose: se then falls latest, so a read's word line
* drops closest to the clock's falling edge, and at every corner se fires after the word line rose
* (at ss_cold a short code fires se before wl_en, and no word line rises at all)
xdelay start vdd vdd vdd vdd se vdd vss se_delay

* word-line loads: 16 columns, half the pass gates see a low cell node
xon0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff0 vdd wl0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl0 wl0 vss 8f
xon1 vss wl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff1 vdd wl1 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl1 wl1 vss 8f
xon2 vss wl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff2 vdd wl2 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl2 wl2 vss 8f
xon3 vss wl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff3 vdd wl3 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl3 wl3 vss 8f
xon4 vss wl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff4 vdd wl4 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl4 wl4 vss 8f
xon5 vss wl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff5 vdd wl5 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl5 wl5 vss 8f
xon6 vss wl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff6 vdd wl6 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl6 wl6 vss 8f
xon7 vss wl7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff7 vdd wl7 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl7 wl7 vss 8f
xon8 vss wl8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff8 vdd wl8 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl8 wl8 vss 8f
xon9 vss wl9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff9 vdd wl9 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl9 wl9 vss 8f
xon10 vss wl10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff10 vdd wl10 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl10 wl10 vss 8f
xon11 vss wl11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff11 vdd wl11 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl11 wl11 vss 8f
xon12 vss wl12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff12 vdd wl12 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl12 wl12 vss 8f
xon13 vss wl13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff13 vdd wl13 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl13 wl13 vss 8f
xon14 vss wl14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff14 vdd wl14 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl14 wl14 vss 8f
xon15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xoff15 vdd wl15 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
cwl15 wl15 vss 8f

* gate loads of 16 columns
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=104
xwen_load vss wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
xiso_load vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xse_load_n vss se vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xse_load_p vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=16
* wire estimates, 60 um across the array and 40 um along the decoder
cpre_b pre_b vss 12f
cwen wen vss 12f
ciso iso vss 12f
cse se vss 12f
cwl_en wl_en vss 8f

.csparam vdd={vdd}
.option klu
.tran 10p 72n

.control
set num_threads=1
save pre_b wen iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
run
let low = 0.1 * vdd
let high = 0.9 * vdd
compose selected values 1 1 1 0 1 1 1
compose writing values 0 1 0 0 1 0 0
let rise_margin = 1
let fall_margin = 1
let timed = 0
let wrong = 0
let k = 0
foreach row 3 12 12 5 10 0 15
  let start = 10n * k + 4.5n
  let stop = 10n * k + 9.5n
  let end = 10n * k + 12n

  if selected[k] = 1
    let released = -1
    let raised = -1
    meas tran released when v(pre_b)=$&high rise=1 from=$&start
    meas tran raised when v(wl$row)=$&low rise=1 from=$&start
    let dropped = -1
    let restored = -1
    * a read drops its word line at se, before the clock falls
    meas tran dropped when v(wl$row)=$&low fall=1 from=$&start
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

    let wen_peak = 2 * vdd
    let iso_dip = -1
    meas tran wen_peak max v(wen) from=$&start to=$&end
    meas tran iso_dip min v(iso) from=$&start to=$&end
    if writing[k] = 1
      if wen_peak < high | iso_dip < high
        let wrong = wrong + 1
      end
    else
      if wen_peak > low | iso_dip > low
        let wrong = wrong + 1
      end
    end
  end

  let k = k + 1
end
if timed = 6
  let pre_b_before_wl_ns = rise_margin * 1e9
  let wl_low_before_pre_b_ns = fall_margin * 1e9
  echo "pre_b_before_wl_ns = $&pre_b_before_wl_ns"
  echo "wl_low_before_pre_b_ns = $&wl_low_before_pre_b_ns"
else
  echo "phase_gen: only $&timed access cycles timed"
end
echo "phase_wrong = $&wrong"
.endc
.end
