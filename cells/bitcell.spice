* yerlatch 6T bitcell, logic rules
.subckt bitcell bl blb wl vdd vss
* pass gates: longer than minimum to cut Vt sigma and read current disturb
xpgl bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42
xpgr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.061 as=0.122 pd=1.13 ps=1.42
* pull-downs: cell ratio (0.84/0.15)/(0.42/0.20) = 2.7 for read stability
xpdl q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
xpdr qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
* pull-ups: minimum, weak against the pass gate for writes
xpul q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpur qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
.ends bitcell
