decoder: wl_en to word line, one row a cycle

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and address sources
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
va0 a0_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0 51n 0 51.1n {vdd} 71n {vdd} 71.1n 0 91n 0 91.1n {vdd} 111n {vdd} 111.1n 0 131n 0 131.1n {vdd} 151n {vdd} 151.1n 0)
va1 a1_src 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0 61n 0 61.1n {vdd} 71n {vdd} 71.1n 0 91n 0 91.1n {vdd} 101n {vdd} 101.1n 0 111n 0 111.1n {vdd} 131n {vdd} 131.1n 0 141n 0 141.1n {vdd} 151n {vdd} 151.1n 0)
va2 a2_src 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0 71n 0 71.1n {vdd} 91n {vdd} 91.1n 0 101n 0 101.1n {vdd} 111n {vdd} 111.1n 0 121n 0 121.1n {vdd} 131n {vdd} 131.1n 0 141n 0 141.1n {vdd} 151n {vdd} 151.1n 0)
va3 a3_src 0 pwl(0 0 11n 0 11.1n {vdd} 21n {vdd} 21.1n 0 31n 0 31.1n {vdd} 41n {vdd} 41.1n 0 51n 0 51.1n {vdd} 61n {vdd} 61.1n 0 71n 0 71.1n {vdd} 81n {vdd} 81.1n 0 91n 0 91.1n {vdd} 101n {vdd} 101.1n 0 111n 0 111.1n {vdd} 121n {vdd} 121.1n 0 131n 0 131.1n {vdd} 141n {vdd} 141.1n 0 151n 0 151.1n {vdd})
xclk_drive clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
xclk clk vss vss vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4
xa0_drive a0_src vss vss vdd vdd a0_in sky130_fd_sc_hd__buf_2
xa1_drive a1_src vss vss vdd vdd a1_in sky130_fd_sc_hd__buf_2
xa2_drive a2_src vss vss vdd vdd a2_in sky130_fd_sc_hd__buf_2
xa3_drive a3_src vss vss vdd vdd a3_in sky130_fd_sc_hd__buf_2

* input latches, open while the clock is low
xa0 a0_in clk_i vss vss vdd vdd a0 sky130_fd_sc_hd__dlxtn_1
xa1 a1_in clk_i vss vss vdd vdd a1 sky130_fd_sc_hd__dlxtn_1
xa2 a2_in clk_i vss vss vdd vdd a2 sky130_fd_sc_hd__dlxtn_1
xa3 a3_in clk_i vss vss vdd vdd a3 sky130_fd_sc_hd__dlxtn_1

* reads at code 15, so each word line stays up longest
xphase clk_i vdd vss sensed pre_b wl_early wl_en rd wen vdd vss phase_gen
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

* gates of 16 columns on the phase_gen and se_delay lines, and the wires
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=104
xwen_load vss wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64
xiso_load vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32
xse_load vss se vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
cpre_b pre_b vss 12f
cwen wen vss 12f
ciso iso vss 12f
cse se vss 12f
cwl_en wl_en vss 8f
crd rd vss 4f
csensed sensed vss 4f
cclk_i clk_i vss 30f

.csparam vdd={vdd}

.control
set num_threads=1
option trtol=1
save wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 10p 162n 0 200p
let half = vdd / 2
let low = 0.1 * vdd
let high = 0.9 * vdd
let worst = -1
let wrong = 0
let timed = 0
let k = 0
foreach row 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8
  let start = 10n * k + 4.5n
  let stop = 10n * k + 11.5n
  let delay = -1
  meas tran delay trig v(wl_en) val=$&half rise=1 targ v(wl$row) val=$&half rise=1 from=$&start
  if delay > 0
    let timed = timed + 1
    if delay > worst
      let worst = delay
    end
  end
  let peak = 0
  meas tran peak max v(wl$row) from=$&start to=$&stop
  if peak < high
    let wrong = wrong + 1
  end
  if k > 0
    let before = 2 * vdd
    meas tran before max v(wl$row) from=0 to=$&start
    if before > low
      let wrong = wrong + 1
    end
  end
  if k < 15
    let after = 2 * vdd
    meas tran after max v(wl$row) from=$&stop to=161n
    if after > low
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
if timed = 16
  let wl_delay_ns = worst * 1e9
  echo "wl_delay_ns = $&wl_delay_ns"
else
  echo "wl_delay_ns: only $&timed of 16 rows timed"
end
echo "wl_wrong = $&wrong"
.endc
.end
