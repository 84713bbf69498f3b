se_codes: bitline split at sense enable for every delay code

.param code=0 stored=1
.param other={1 - stored}
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8)}

vsupply vdd 0 {vdd}
vground vss 0 0

* read word 0, then word 15, at the clock edges of 3 and 13 ns
vclk clk_src 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
vaddress address_src 0 pwl(0 0 9n 0 9.1n {vdd})
xclk clk_src vss vss vdd vdd clk_i sky130_fd_sc_hd__buf_4

* static code
vc0 c0_src 0 {vdd * bit0}
vc1 c1_src 0 {vdd * bit1}
vc2 c2_src 0 {vdd * bit2}
vc3 c3_src 0 {vdd * bit3}
xc0 c0_src vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2
xc1 c1_src vss vss vdd vdd c1 sky130_fd_sc_hd__buf_2
xc2 c2_src vss vss vdd vdd c2 sky130_fd_sc_hd__buf_2
xc3 c3_src vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2

* input latches, open while the clock is low
xa0 address_src clk_i vss vss vdd vdd a0 sky130_fd_sc_hd__dlxtn_1
xa1 address_src clk_i vss vss vdd vdd a1 sky130_fd_sc_hd__dlxtn_1
xa2 address_src clk_i vss vss vdd vdd a2 sky130_fd_sc_hd__dlxtn_1
xa3 address_src clk_i vss vss vdd vdd a3 sky130_fd_sc_hd__dlxtn_1
xcs vdd clk_i vss vss vdd vdd cs_q sky130_fd_sc_hd__dlxtn_1
xwe vss clk_i vss vss vdd vdd we_q sky130_fd_sc_hd__dlxtn_1
xd vss clk_i vss vss vdd vdd d_q sky130_fd_sc_hd__dlxtn_1

* timing path and the far column
xphase clk_i cs_q we_q se pre_b wl_en wen start iso vdd vss phase_gen
xdelay start c0 c1 c2 c3 se vdd vss se_delay
xdecoder a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b se iso wen d_q q qb vdd vss column
.include $ROOT/cells/column.spice

* the other 15 columns on the two word lines that rise, half the pass gates see a low cell node
xon0 vss wl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xoff0 vdd wl0 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
cwl0 wl0 vss 8f
xon15 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xoff15 vdd wl15 vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
cwl15 wl15 vss 8f

* the other 15 columns on the control lines
xpre_load vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=98
xwen_load vss wen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=60
xiso_load vdd iso vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30
xse_load_n vss se vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xse_load_p vdd se vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=15
* wire estimates, 60 um across the array and 40 um along the decoder
cpre_b pre_b vss 12f
cwen wen vss 12f
ciso iso vss 12f
cse se vss 12f
cwl_en wl_en vss 8f

* Word 15 holds the stored value and every other cell its opposite, so the pass gates
* of the unselected cells leak into the bitline that must stay high.
.ic v(xcol.xcell0.q)={vdd * other} v(xcol.xcell0.qb)={vdd * stored}
.ic v(xcol.xcell1.q)={vdd * other} v(xcol.xcell1.qb)={vdd * stored}
.ic v(xcol.xcell2.q)={vdd * other} v(xcol.xcell2.qb)={vdd * stored}
.ic v(xcol.xcell3.q)={vdd * other} v(xcol.xcell3.qb)={vdd * stored}
.ic v(xcol.xcell4.q)={vdd * other} v(xcol.xcell4.qb)={vdd * stored}
.ic v(xcol.xcell5.q)={vdd * other} v(xcol.xcell5.qb)={vdd * stored}
.ic v(xcol.xcell6.q)={vdd * other} v(xcol.xcell6.qb)={vdd * stored}
.ic v(xcol.xcell7.q)={vdd * other} v(xcol.xcell7.qb)={vdd * stored}
.ic v(xcol.xcell8.q)={vdd * other} v(xcol.xcell8.qb)={vdd * stored}
.ic v(xcol.xcell9.q)={vdd * other} v(xcol.xcell9.qb)={vdd * stored}
.ic v(xcol.xcell10.q)={vdd * other} v(xcol.xcell10.qb)={vdd * stored}
.ic v(xcol.xcell11.q)={vdd * other} v(xcol.xcell11.qb)={vdd * stored}
.ic v(xcol.xcell12.q)={vdd * other} v(xcol.xcell12.qb)={vdd * stored}
.ic v(xcol.xcell13.q)={vdd * other} v(xcol.xcell13.qb)={vdd * stored}
.ic v(xcol.xcell14.q)={vdd * other} v(xcol.xcell14.qb)={vdd * stored}
.ic v(xcol.xcell15.q)={vdd * stored} v(xcol.xcell15.qb)={vdd * other}

.csparam vdd={vdd}

.control
set num_threads=1
save clk_i se xcol.xsense.cut q qb xcol.bl xcol.blb xcol.xcell15.q
let half_value = vdd / 2
set half = $&half_value
let off_worst = 0
let off_timed = 0

foreach stored 1 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam stored=$stored
    alterparam code=$code
    reset
    tran 10p 19n

    * the cell must still hold its value, or the .ic did not take
    let held = v(xcol.xcell15.q)[0] gt $half
    let held_ok = held eq $stored

    * the word 15 access: clock edge at 13 ns, sampled before the falling edge at 18 ns
    let edge = -1
    let fire = -1
    meas tran edge when v(clk_i)=$half rise=2
    * the split is taken where the sense amplifier closes its isolation, at its local enable
    meas tran fire when v(xcol.xsense.cut)=$half rise=1 from=12n to=17.8n
    if held_ok = 0
      echo "se_codes: word 15 does not start at $stored"
      echo "se_read $stored $code none"
    else
      if fire > 0 & edge > 0
        meas tran bl_level find v(xcol.bl) at=$&fire
        meas tran blb_level find v(xcol.blb) at=$&fire
        meas tran q_level find v(q) at=17.8n
        meas tran qb_level find v(qb) at=17.8n
        let fire_ns = (fire - edge) * 1e9
        echo "se_read $stored $code $&fire_ns $&bl_level $&blb_level $&q_level $&qb_level"
      else
        echo "se_read $stored $code none"
      end
    end

    * se must fall with the clock, before precharge starts
    let clock_fall = -1
    let se_fall = -1
    meas tran clock_fall when v(clk_i)=$half fall=2
    meas tran se_fall when v(se)=$half fall=1 from=17.8n
    if clock_fall > 0 & se_fall > 0
      let off_timed = off_timed + 1
      if se_fall - clock_fall > off_worst
        let off_worst = se_fall - clock_fall
      end
    end
    destroy all
  end
end

if off_timed = 32
  let se_off_ns = off_worst * 1e9
  echo "se_off_ns = $&se_off_ns"
else
  echo "se_codes: se fall timed in only $&off_timed of 32 reads"
end
.endc
.end
