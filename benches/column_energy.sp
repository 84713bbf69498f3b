column energy: one column from its blocks, a write then four reads that toggle dout

* Clock edges rise at 5, 15, 25, 35 and 45 ns. The first access writes 1 into word 13,
* then words 14, 13, 14 and 15 are read (0, 1, 0, 1), so dout changes on every read.
* iso opens after pre_b has risen and closes sense_delay after the word line source
* starts to rise. The word line falls a few gates after isolation closes.
.param sense_delay=0.4n
.param wordline_lag=0
.param t0=5n t1=15n t2=25n t3=35n t4=45n

* supplies: bitlines (cells, precharge, write driver), sense amplifier, output latch, bench
vbitline vdd_bitline 0 {vdd}
vsense vdd_sense 0 {vdd}
vlatch vdd_latch 0 {vdd}
vbench vdd 0 {vdd}

* column, as in cells/column.spice with its supplies split
xcell15 bl blb wl15 vdd_bitline 0 bitcell
xcell14 bl blb wl14 vdd_bitline 0 bitcell
xcell13 bl blb wl13 vdd_bitline 0 bitcell
xcell12 bl blb wl_idle vdd_bitline 0 bitcell
xcell11 bl blb wl_idle vdd_bitline 0 bitcell
xcell10 bl blb wl_idle vdd_bitline 0 bitcell
xcell9 bl blb wl_idle vdd_bitline 0 bitcell
xcell8 bl blb wl_idle vdd_bitline 0 bitcell
xcell7 bl blb wl_idle vdd_bitline 0 bitcell
xcell6 bl blb wl_idle vdd_bitline 0 bitcell
xcell5 bl blb wl_idle vdd_bitline 0 bitcell
xcell4 bl blb wl_idle vdd_bitline 0 bitcell
xcell3 bl blb wl_idle vdd_bitline 0 bitcell
xcell2 bl blb wl_idle vdd_bitline 0 bitcell
xcell1 bl blb wl_idle vdd_bitline 0 bitcell
xcell0 bl blb wl_idle vdd_bitline 0 bitcell
xprecharge bl blb pre_b vdd_bitline precharge
xsense bl blb se iso pre_b q qb vdd_sense 0 sense_amp
xwrite bl blb d wen vdd_bitline 0 write_driver
cwire_bl bl 0 12f
cwire_blb blb 0 12f

* next stages: output latch, q and qb wire, dout into 5 fF and a kit buffer
xdata q qb dout vdd_latch 0 dout_latch
cq q 0 2f
cqb qb 0 2f
cdout dout 0 5f
xnext dout 0 0 vdd vdd next sky130_fd_sc_hd__buf_2
cnext next 0 5f

* reference clock, drives nothing
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* precharge released on each rising edge, restored 0.2 ns after each falling edge
vpre pre_src 0 pulse(0 {vdd} 5n 100p 100p 5.1n 10n)

* isolation opens only in reads and closes sharply at the sense moment
viso iso_src 0 pwl(0 {vdd} {t1 + 0.1n} {vdd} {t1 + 0.2n} 0
+ {t1 + 0.5n + sense_delay} 0 {t1 + 0.52n + sense_delay} {vdd}
+ {t2 + 0.1n} {vdd} {t2 + 0.2n} 0 {t2 + 0.5n + sense_delay} 0 {t2 + 0.52n + sense_delay} {vdd}
+ {t3 + 0.1n} {vdd} {t3 + 0.2n} 0 {t3 + 0.5n + sense_delay} 0 {t3 + 0.52n + sense_delay} {vdd}
+ {t4 + 0.1n} {vdd} {t4 + 0.2n} 0 {t4 + 0.5n + sense_delay} 0 {t4 + 0.52n + sense_delay} {vdd})

* read window: opens after iso has fallen, closes at the falling edge
vread read_src 0 pwl(0 0
+ {t1 + 0.3n} 0 {t1 + 0.4n} {vdd} {t1 + 5n} {vdd} {t1 + 5.1n} 0
+ {t2 + 0.3n} 0 {t2 + 0.4n} {vdd} {t2 + 5n} {vdd} {t2 + 5.1n} 0
+ {t3 + 0.3n} 0 {t3 + 0.4n} {vdd} {t3 + 5n} {vdd} {t3 + 5.1n} 0
+ {t4 + 0.3n} 0 {t4 + 0.4n} {vdd} {t4 + 5n} {vdd} {t4 + 5.1n} 0)

* word lines: the write holds word 13 up for the high phase, a read drops it after iso
vwl13 wl13_src 0 pwl(0 0 {t0 + 0.3n} 0 {t0 + 0.4n} {vdd} {t0 + 4.7n} {vdd} {t0 + 4.8n} 0
+ {t2 + 0.5n} 0 {t2 + 0.6n} {vdd}
+ {t2 + 0.5n + sense_delay + wordline_lag} {vdd} {t2 + 0.6n + sense_delay + wordline_lag} 0)
vwl14 wl14_src 0 pwl(0 0 {t1 + 0.5n} 0 {t1 + 0.6n} {vdd}
+ {t1 + 0.5n + sense_delay + wordline_lag} {vdd} {t1 + 0.6n + sense_delay + wordline_lag} 0
+ {t3 + 0.5n} 0 {t3 + 0.6n} {vdd}
+ {t3 + 0.5n + sense_delay + wordline_lag} {vdd} {t3 + 0.6n + sense_delay + wordline_lag} 0)
vwl15 wl15_src 0 pwl(0 0 {t4 + 0.5n} 0 {t4 + 0.6n} {vdd}
+ {t4 + 0.5n + sense_delay + wordline_lag} {vdd} {t4 + 0.6n + sense_delay + wordline_lag} 0)
vwl_idle wl_idle_src 0 0

* write enable in the first access, data set during precharge
vwen wen_src 0 pwl(0 0 {t0 + 0.1n} 0 {t0 + 0.2n} {vdd} {t0 + 4.8n} {vdd} {t0 + 4.9n} 0)
vd d_src 0 pwl(0 0 2n 0 2.1n {vdd})

* kit buffers between the sources and the column
xbpre pre_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
xbiso iso_src 0 0 vdd vdd iso_in sky130_fd_sc_hd__buf_16
xbread read_src 0 0 vdd vdd read sky130_fd_sc_hd__buf_2
xbwl13 wl13_src 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_4
xbwl14 wl14_src 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_4
xbwl15 wl15_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_4
xbwl_idle wl_idle_src 0 0 vdd vdd wl_idle sky130_fd_sc_hd__buf_2
xbwen wen_src 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* A kit buffer alone gives about 45 ps at ss_cold, so two inverters stand in for the iso
* driver and give 27 to 34 ps (10-90 %).
xisodrive1p iso_mid iso_in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xisodrive1n iso_mid iso_in 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xisodrive2p iso iso_mid vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xisodrive2n iso iso_mid 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
ciso iso 0 4f

* The footer fires from iso through a kit and2, which stands in for the detector at the
* far end of the line and tracks it over corners. The read window gates it.
xbse iso read 0 0 vdd vdd se sky130_fd_sc_hd__and2_4

* the other 15 columns on the three word lines that rise, half the pass gates see a low node
xon13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xoff13 vdd wl13 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
cwl13 wl13 0 8f
xon14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xoff14 vdd wl14 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
cwl14 wl14 0 8f
xon15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
xoff15 vdd wl15 vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=15
cwl15 wl15 0 8f

* word 15 holds 1 and the others 0 until the write; dout starts at 1
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xdata.one)={vdd} v(xdata.zero)=0

.control
set num_threads=1
save vdd clock iso se wl13 wl14 wl15 bl blb xsense.latch xsense.latch_b q qb dout xcell13.q
save i(vbitline) i(vsense) i(vlatch)

* Calibration stand-in: a first run of the first read with isolation open long finds when
* the split reaches split_target, and the sense moment is moved there.
let split_target = 0.1
tran 5p 16.5n
let supply = v(vdd)[0]
let iso_low_value = 0.1 * supply
set iso_low = $&iso_low_value
set target = $&split_target
let first_split = v(blb) - v(bl)
meas tran split_time when first_split=$target rise=1 td=15n > /dev/null
meas tran iso_closing when v(iso)=$iso_low rise=1 td=15.3n > /dev/null
let iso_delay = iso_closing - 15.9n
let sense_delay_value = split_time - iso_delay - 15.5n
set sense_delay_value = $&sense_delay_value
destroy all
alterparam sense_delay=$sense_delay_value
reset

tran 5p 55.5n
write column_energy.raw
.endc
.end
