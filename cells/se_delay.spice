* se_delay
.subckt se_delay_stack top vdd vss
* same devices as the bitcell read path, gates on
xpg top vdd mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42
xpd mid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
.ends se_delay_stack

.subckt se_delay_step x c c_b vdd vss
* switches: their junctions load x at every code
xtn x c k vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xtp x c_b k vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
* gate capacitor, about 40 fF
xcap vss k vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends se_delay_step

.subckt se_delay_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends se_delay_inv

.subckt se_delay start c0 c1 c2 c3 se vdd vss

* timing node reset while start is low
xreset x start vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* release, then replica read stacks
xrelease x start tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xstack1 tail vdd vss se_delay_stack
xstack2 tail vdd vss se_delay_stack
xstack3 tail vdd vss se_delay_stack
xstack4 tail vdd vss se_delay_stack
xstack5 tail vdd vss se_delay_stack
xstack6 tail vdd vss se_delay_stack
xstack7 tail vdd vss se_delay_stack
xstack8 tail vdd vss se_delay_stack
xstack9 tail vdd vss se_delay_stack
xstack10 tail vdd vss se_delay_stack
xstack11 tail vdd vss se_delay_stack
xstack12 tail vdd vss se_delay_stack

* code complements
xc0_b c0 c0_b vdd vss se_delay_inv
xc1_b c1 c1_b vdd vss se_delay_inv
xc2_b c2 c2_b vdd vss se_delay_inv
xc3_b c3 c3_b vdd vss se_delay_inv

* binary-weighted load
xw0 x c0 c0_b vdd vss se_delay_step
xw1a x c1 c1_b vdd vss se_delay_step
xw1b x c1 c1_b vdd vss se_delay_step
xw2a x c2 c2_b vdd vss se_delay_step
xw2b x c2 c2_b vdd vss se_delay_step
xw2c x c2 c2_b vdd vss se_delay_step
xw2d x c2 c2_b vdd vss se_delay_step
xw3a x c3 c3_b vdd vss se_delay_step
xw3b x c3 c3_b vdd vss se_delay_step
xw3c x c3 c3_b vdd vss se_delay_step
xw3d x c3 c3_b vdd vss se_delay_step
xw3e x c3 c3_b vdd vss se_delay_step
xw3f x c3 c3_b vdd vss se_delay_step
xw3g x c3 c3_b vdd vss se_delay_step
xw3h x c3 c3_b vdd vss se_delay_step

* se driver: the 16 local enable inverters of the sense amplifiers and about 60 um of line
* x drives it directly to keep the code-0 path one gate long. start_b pulls se down as
* soon as start falls, because x recovers only as fast as the reset recharges the code
* capacitors.
* start_b: strong pull-down so that the enable device is on before x trips
xstart_b start start_b vdd vss se_delay_inv wn=12 wp=16
xdrive_enable drive start_b vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58
xdrive_p se x drive vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* small: drive_off holds se low between reads, so this device only sets the trip
xdrive_n se x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_off se start_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends se_delay
