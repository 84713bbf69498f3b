# Design failures

Each entry names what failed, its cause and the fix that the design or bench now carries.

## Macro bench and controller

**Double clock edges in the controller.** With adc_bridge thresholds of 0.6 and 1.2 V, a 100 ps clock edge spent
about 30 ps in the unknown band, and Icarus saw 0 to X and X to 1 as two rising edges, so every counter in the
controller stepped twice a cycle. Fix: both thresholds at vdd/2, so the bridge never passes X.

**Macro run that never ended.** The first whole-macro run at tt stopped advancing at 400 ns and hit the 30-minute
limit. ngspice was spinning inside the `d_cosim` Icarus shim, which keeps each port's value in one 32-bit word,
so the 58-bit output port of the bench module overflowed its bit mask whenever one of its upper bits changed.
Fix: the bench module's outputs are three ports of 26, 12 and 20 bits.

**False read misses in the sequencer.** Icarus 13 returned wrong counts from `$countones` on a vector expression
(8 for a zero vector), so a clean run reported 243 errors. Fix: the sequencer counts differing bits in its own loop.

**One bad figure voided a whole run.** signoff drops every figure of a run whose post script exits non-zero, so
a missing access edge also hid `read_errors`. Fix: `benches/macro_post.py` leaves out only the figure that it
cannot measure (its row then fails as not measured) and exits non-zero only when the rawfile itself is missing
or garbled.

**Words overwritten at the falling edge.** In the first whole-macro run at tt, words 10 and 6 read back the value
of the word read just before them (11 and 7) in the descending read pass. The four inverters that delay wl_en
delayed its falling edge too, while the address latches open on that edge. The next row's word line rose for a
moment onto bitlines that the previous read had fully discharged, and the cells flipped. Fix: the delay stages
sit on the clock input of the wl_en gate alone, so wl_en falls two gates after clk_i, and se also drops wl_en,
so a read no longer discharges its bitlines fully.

**A wrong read that was a time step.** The whole macro at sf_cold read word 0 wrong in all 16 bits right after
the writes, with 170 mV between the latch nodes when the footer fired. The rawfile held a single 80 ps step from
before the footer to after the decision: with the truncation-error factor (trtol) set back to 7 beside the XSPICE
bridges, ngspice stepped over the latch's regeneration, and the other macro runs had passed on the same coarse
steps. Fix: the `[spice]` options keep the factor that ngspice sets beside XSPICE (1), which costs about a third
more run time.

## Column

**Offset with no mismatch.** The sense amplifier with q/qb on the bare latch nodes had 23 mV of offset at tt and no
mismatch, because the output latch behind it loads q and qb by the state it holds. Fix: two inverters on each
side between the latch node and q/qb. The offset with no mismatch is now 0.02 mV.

**Slow latch at ss_cold.** A 2/0.5 pull-down pair took 0.41 ns to resolve 60 mV, and a 10 mV split left both
outputs high after 1 ns, so the offset search read undecided outputs. Fix: a 4/0.25 pair of the same area.

## Sense timing

**Code 0 gave 378 mV of split.** The se path (detector, NAND2 and a heavy driver) was three gates longer than the
word-line path. Fix: the starved node drives a high-threshold se driver directly, with 12 replica stacks.

**The latch decided after se.** iso closed about 90 ps after se, behind a NOR2 and an inverter on a heavily loaded
se, and the latch kept taking charge from the bitlines until then. Reads passed five or six codes before any
split showed at se, so the calibrated code had about 0 mV at se. Fix: a PMOS gated by se in series with each
isolation device, and the footer driven through two local inverters, so the path is cut before the latch draws
current.

**se waited for the starved node to recharge.** se fell only when the reset PMOS had recharged the node and the
code capacitors. Fix: the se driver is a NOR of the starved node and start_b, so se falls with start.

**pre_b fell before the word line was low.** A fixed six-inverter delay was shorter than the wl_en-to-row fall
path at tt. Fix: pre_b waits for a replica row driven from wl_en.

**Inverted reads at the calibrated code.** In the whole macro at tt, every read at the chosen code returned the
inverse of the word, while calibration had passed at lower codes. The footer fired in the middle of the slow
global se edge. The cut device on the side whose bitline falls has the lower source voltage, so it stays on until
its gate nears the supply, and that latch node still carried its bitline and fell slower than the other. Fix: two
local inverters square se up for the cut gates, and the footer follows four stages later.

**Code 0 passed after the local enable.** With the local enable the latch samples about 100 ps after the global se
crosses half supply, and at tt code 0 already found enough split. Fix: two more stages on the clock input of the
wl_en gate, and the benches take the split at the local enable, where the latch stops taking charge from the
bitlines.

**Calibration passed on undecided reads.** At ss_cold the early codes fire se before wl_en, so no word line rose,
yet both patterns read back at code 0 and the macro then failed 288 bits. At tt the first pattern passed at code 1
against a first real pass at code 4. With no split the latch hung undecided until the clock fell. The cut devices
then reopened while the footer was still on, and the latch resolved on whatever the bitlines held by then, often
the word itself. Fix: the cut reopens only after the footer is off, and the pull-down pair carries a few
millivolts of built-in offset, so a read with no split resolves at once to all ones. The controller also writes
the inverse pattern into word 0 after the pattern into word 15, so the bitlines' history works against a pass.

**Phase bench with no word line at ss_cold.** The phase_gen bench held the se_delay code at 5. At ss_cold that code
fires se before wl_en, so the first read raised no word line and the ordering figures were not printed. Fix: the
bench holds code 15, the longest that calibration can choose, where a read's word line drops closest to the
falling clock edge.

## Sizing tables and output latch

**Lost vectors in the latch bench.** `linearize` opens a new plot, so vectors made before it were gone and
ngspice stopped with "RHS invalid". Fix: linearize right after `tran`, before any `let` or `meas`.

**False gm/ID near zero gate voltage.** The solver's gmin (1e-12 S) sets a current floor of about 1 pA, which
gave an nfet gm/ID of 2.6 1/V at vgs = 0. Fix: rows below 100 pA/um are dropped from the tables.

## Second revision of the sense path

The patches of the first cut's sense path listed under Sense timing are gone: the local enable chain, the
series cut device gated by se, the four stages between se and the footer, the two stages on the clock input of
the wl_en gate, and the built-in offset in the pull-down pair (the pull-ups now carry the imbalance). The
entries below were met while the second revision was built.

**The replica could not lead a sharp word line.** A replica row with a weaker NAND and driver than a row's led
the far word line by the sense chain's four gate delays only when the rows' own drivers were weak too, which
stretched the far word line's 10-90 % rise to 130 to 320 ps, and the first codes then saw almost no split.
Fix: the replica row and the starved stage start from wl_early, and the rows' wl_en follows one inverter and a
NOR later. sensed reaches that NOR directly, so the word line still falls one gate after the sense moment.

**se pulsed as a read began.** A detector armed by rd alone saw iso still high for a moment after rd rose, and
the se driver passed the pulse onto every footer. Fix: the detector is a NAND3 of iso, sensed and rd, so it is
armed only after the sense chain has fired.

**Footer against the latch precharge.** When se fell after pre_b at the end of a read, the footers pulled the
latch nodes down through the opening precharge devices. Fix: rd, which falls first, drops se.

**Crowbar in the first domino stage.** x recharges slowly through its code load at the end of a read, so the
reset device of s1 fought a PMOS that x still held on. Fix: a second PMOS in series, gated by rd_b, cuts the
pull-up before the reset.

**iso never opened at ff_hot.** With 4 um isolation pairs the 12/12 um iso pull-down took the line only to 0.34 V
before the sense chain fired at the shortest codes at ff_hot, so the bench found no opening edge. The pairs
still conducted, but the read had no defined start. Fix: 2 um pairs, which halve the line's capacitance (see
Isolation width in the sense amplifier's document).

**A bench loop that lost 30 reads.** In se_codes, `continue` in the inner `foreach` of ngspice left both loops,
so one read without an edge at ff_hot code 0 ended the run after two reads. Fix: the deck prints each read
under an `if` and never uses `continue`. A read whose far word line was dropped before it reached half the
supply keeps its split, and its word-line timing is printed as nan.

**Calibration passed before any cell conducted.** In the first macro run with the drawn column (tt), the
calibration chose code 3 with a latch split of 1.65 mV and 31 % of the bitline split. The precharge line
coupled unequally into bl and blb in the drawn column, which left 3 to 5 mV between them before any cell
conducted, and the early codes read that split. Fix: bl and blb see equal coupling from pre_b, iso, se, the data
lines and the word lines in the layout.

**An operating point of 150 s.** With 544 `.ic` nodes the macro's operating point spent about 150 s comparing
node names. Fix: the transient starts from the `.ic` states with `uic`, which gave the same waveforms.

**Options lost at reset.** `reset` restores the netlist's options, so a `trtol` set before it was lost in the
search benches. Fix: every `option` line follows the `reset`.

**Latch hang with no split.** A symmetric latch with no split stayed metastable at ss_cold and sf_cold in a
noiseless transient, with q and qb both low until se fell. A wider pull-down on one side did not help, because
its gate also took a smaller share of the iso kick. Fix: the bl-side pull-up is 10 % wider.

**A mismatch bench that never ran.** After the search deck was shared between drift and column_mc, every
column_mc run stopped on "indexing a scalar": at the corner the supply list was a plain `let`, a scalar, and
the loop indexed it. A `vector(1)` is a scalar to ngspice too. Fix: at the corner the lists hold the corner's
supply twice and the loop runs one direction.

**Code 0 passed in the macro.** The far-column bench gave 0.0 mV at code 0 at tt, but in the macro with the drawn
column the calibration reads of code 0 held 2.3 and 1.8 mV in the right direction for both patterns, from a far
cell whose word line was still below threshold. With no mismatch a latch resolves such a split correctly, so
calibration held code 2 and its split of 5.3 mV. Changes: two more inverters before the rows' wl_en (32 ps at
tt), a code unit of 9 fF, and a 0.5 um latch-side buffer, which gives the schematic amplifier 6 to 16 mV of
offset. In the macro the first passing code rose by one to three codes, and the calibrated split rose to 50 mV
at tt and 54 mV at fs_hot, but only to 10 to 15 mV at ss_cold and sf_cold. There the calibration reads show
an offset of 3 mV or less in the drawn column, whose latch-node wiring changes the balance that the buffer
sets. The split_at_sense row stays open.

## Column layout

**Layout stopped on a removed device.** The script reads device sizes from the schematic and still asked for the
sense amplifier's equalize device after it was dropped, so it stopped with a KeyError. Fix: the latch
precharge is drawn as two mirrored single-device rows.

**pre_b split the bitlines before any cell conducted.** Its metal-3 strap sat on an off-centre track (0.181 fF to
bl against 0.118 fF to blb), which gave 6.1 mV between the bitlines at word-line time: 4.0 mV from pre_b rising
and 1.9 mV from iso opening. Fix: the strap runs down the middle of the column.

**Equal bitline coupling still left a split.** The latch nodes had already split by -2.9 mV when pre_b rose,
because the pull-ups' crossing poly bars put latch_b's bar nearer the pre_b rail (0.148 against 0.113 fF).
Swapping the bars swapped the sign. Fix: each cross-coupled gate reaches the far latch line on its own metal-2
jumper below the devices; the split at word-line time is now -0.025 mV.

**se coupled unequally to the latch nodes.** The lower pull-down jumper's latch node took 0.108 fF from se
against 0.089 fF, a differential kick when the footer fires. Fix: a vss rail between the pull-downs and the
footer, which leaves 0.074 fF on each.

**Rule errors from the new geometry.** Stacked gate contacts of wen, d and d_b had their npc shapes 0.11 to
0.17 um apart (npc.2); the one-contact output-buffer NMOS brought the node's local interconnect within 0.155 um
of the input contact (li.3); the d via landing sat 0.12 um from the vdd rail (met2.2). Fix: one merged npc
shape, a raised input contact with the stage contact turned along x, and the drop placed by metal-2 spacing.

## Benches

**Crossings stopped at the first miss.** `make crossings` ran its three signoff commands in sequence, and the
first one's exit status for a missed row stopped make before the fast-hot crossing and the drift diagonal ran.
Fix: the target runs all three and exits with the combined status.

**Calibration reads never listed.** `make cal` depended on `make sim`, whose `signoff sim` exits 1 while a row
misses at the corner (split_at_sense at every corner today), so make stopped before the list of calibration
reads (a fresh clone at ss, 1.6 V, -40 C, 2026-12-26). Fix: `make cal` runs the simulation with its status
ignored and then fails only when no rawfile is left.

## Error model

**A linear delay law put the onset codes early.** The first model took the sense moment of each code as a
straight line between codes 0 and 15. The starved stage is not linear in its code: at tt code 4 sensed 18 ps
before the line and code 6 16 ps after the sum of its bits' delays (50 ps at code 15), and at the onset a few
picoseconds of sense time are tens of millivolts of split. The model was 24 % off at tt. Fix: the timing block
runs every code and the model takes each code's iso edge and se moment from it.

**The timing deck's reset undid the code.** The timing deck altered the code sources and then called reset to
restore its options, which also restored the sources, so every code ran as code 0 and the model's delay per code
came out as zero. Fix: no reset after the alters.

**A vector named vdd shadowed the parameter.** In the capacitance deck `let top = vdd - 0.05` after `tran` read
the node voltage vector vdd, not the deck's parameter, and every measure failed. Fix: the levels are set before
the analysis, or taken from a measured level in the same plot.

**The bitline did not start at vdd.** Releasing precharge and opening isolation kick the bitlines and latch
nodes 70 mV below vdd at tt (250 mV at 1.6 V), which the model first ignored, so it started every read too high
and overestimated the split by 13 to 24 %. Fix: the capacitance deck opens isolation as a read does and the
model starts from the levels it leaves.

**A capacitance measured across the kick.** With the level of the kicked bitline already below the measure's top
level, the first crossing was found during the kick and the open-isolation capacitance doubled. Fix: each measure
starts after the sink has started and takes its levels from the node's own level there.

**The word-line load of the timing block was too heavy.** The block stood for the far cell by a pass gate with
source and drain at ground, fully inverted, while the real cell's pass gate sees a low cell node on one side and
a precharged bitline on the other. The block's far word line rose 3 ps late at sf_cold. Fix: a bitcell with its
bitlines at vdd on each rising word line.

**The comparison hid the onset.** The first bench compared model and transistors at codes 0, 4, 8, 12, 15 and
the chosen code, and met the row at every corner. At sf_cold code 3, outside that set, the transistors give
39.4 mV against 28.4 mV in the model. Fix: the bench reads every code on transistors and takes the largest error
over those with 30 mV or more, which leaves the row open at sf_cold.

**The isolation devices' charge sets the onset.** At the first codes the latch split comes mostly from the
isolation pair as iso rises: at sf_cold code 3 both latch nodes rise about 100 mV above their level and the high
side 36 mV more than the low side, while the bitlines have barely split. The model's channel-charge term, with
the channel taken from the device's conductance, gives about 25 mV of that rise, and the model has no overlap
coupling after the channel is gone. Not fixed (signoff/pending).

**Coupling measured on a slow ramp overstated it.** blb follows bl by 11 % and latch_b follows latch by 12 % under
a 10 uA sink with isolation open, and the model then fell 14 % below the transistors at the high codes. Under a
100 uA sink, near a read's slope, the figures are 8 and 15 %, and the model came within 10 % above the onset.

**Other forms of the onset terms did not close it.** An overlap capacitance from iso to both ends of each
isolation device (0.5 fF) raised both latch nodes alike and took the sf_cold onset error from 27 to 43 %. Taking
the channel as present in full until the device's threshold, or as the square root of its conductance ratio,
moved the errors between corners (5 to 65 %) without bringing all five under 15 %. Each code's own simulated iso
waveform, in place of code 0's edge moved to the code's moment, gave 12.8 to 29.3 %. All were run with the model
bench's block data of 2026-12-25; the committed model keeps the conductance ratio and the moved edge.

## Controller bench and flow

**A failing read that left dout alone passed calibration.** The first behavioural core kept its last `dout` on a
read below the threshold. With pattern B never passing, a `dout` left from before a reset equalled pattern A at
code 0 and the controller held code 7 with `cal_fail` low. The real core always fires its amplifiers, so the
model's failing read now returns the word read before, as the bitlines' history does. Note that the dummy read
protects calibration only while a failing read takes its value from the bitlines.

**Checks raced the reset.** Snapshots of the core's inputs around a reset were taken 1 ps after `rst_n` fell, and
a reset placed on a clock edge raced the controller. Fix: the snapshot is taken before `rst_n` falls, and no
reset falls on an edge.

**No reset edge at time zero.** With `rst_n` at 0 from its declaration, Icarus sees no falling edge, so the reset
synchroniser stays unknown until the first falling clock edge and the engine's registers until the second. Both
benches drive `rst_n` from X to 0 at time zero, as power-up does for an asynchronous clear (review R27).

**The core's output budget missed setup.** The first SDC gave the core-side outputs 2 ns before the rising edge,
and the flow ended at -0.12 ns of setup at the slow corner after 231 s of repair. The core needs its inputs
about 1.0 ns before the edge (input latch 0.7 ns, predecode 0.3 ns, before `wl_en`), which the SDC now gives
(review R26).

**The flow passed with routing violations.** A trial limited to two router iterations exited 0 with 20
violations left, and a clean route leaves an empty DRC report. Fix: the script reads the router's last count
from its log and requires the report to agree. The flow's `make run` pipes through tee and hides OpenROAD's exit
status, so the script calls openroad itself.

## Idle and setup-and-hold benches

**Idle current from uic had not settled.** Started with uic from the power-up states, the nodes that .ic leaves
out charged through leakage for well over 200 ns, so the column current still rose 13 % between the windows at
150 and 200 ns. Fix: an operating point under the .ic states, then 40 ns. At ss_cold and sf_cold that operating
point did not converge in 11 and 16 minutes of dynamic gmin stepping, nor in 15 minutes of source stepping, and
the idle current at the cold corners is not measured.

**Every setup and hold point passed.** The first setup and hold bench ran the far column at code 0, where
sensed drops the word line before it rises (word line 0 reached 0.32 V), so no read changed the output latch
and both bisections ran to their failing bounds: -0.81 ns of setup and -0.45 ns of hold, a window of negative
width. Fix: the bench reads at code 8 and checks both bounds before it bisects, and prints no figure when a bound
is wrong.

**Bisection state was lost.** ngspice keeps let vectors in the plot of the last analysis, and destroy all between
runs removed them. Fix: the bisection bounds are shell variables.

**The model's coupling run lost its levels.** The fourth run of the capacitance deck used levels made with let in
the third run's plot, which reset had removed, and every measure failed. Fix: each run measures its own starting
level.

## Simulation cost

Each lever below was tried on a 150 ns slice of the macro bench at tt (reset and eleven cycles of calibration,
taken from the deck that `signoff run` wrote at commit a4b7391), one ngspice thread on one pinned core, on
2026-12-26. The slice as it stands takes 3021 time points, 803 of them rejected, 12228 Newton iterations, and
164 s of analysis, of which 121 s loads the devices. Its calibration reads are compared one by one: latch split
of the far column where se rises, bitline split where iso starts to rise, every dout edge, and the energy of each
cycle on each supply net. No lever that changes the time points held those figures, so the macro and walk decks
run as they did.

**Device bypass moved the energy.** `bypass=1` cut the load time from 121 to 83 s and the slice from 176 to
134 s of CPU, with the same time points. One calibration read then drew 73 fJ more from vdd_io (9.5 %) and
vdd_col, although every dout edge fell at the same time: a bypassed device keeps its charges while its
terminals move by up to a millivolt or two, and the latch nodes of a read with a 0.9 mV split sit exactly
there. Not kept.

**Looser truncation error moved the split.** Every tolerance that widens the time step also moves the figures
that the rows hold. `reltol=2e-3` took 24 % of the time points off the slice and moved a calibration read's
vdd_col energy by 2.4 %. The truncation factor 2 in place of 1 (`set xtrtol=2`, since ngspice resets `trtol`
to 1 beside XSPICE devices whatever the options say) also took 24 % off the slice, and on the whole macro at tt
(948 s of CPU on one pinned core) gave split_mv 47.35 mV against 50.34, bl_split_mv 20.04 mV against
24.02 and access_ns 1.338 against 1.332; the calibration codes and read_errors were unchanged. The bitlines move
about 4 mV/ps when iso starts to rise, so the bitline split holds its 1 mV only if iso's edge moves by less than
a quarter of a picosecond. `chgtol=1e-13` halved the slice's time points, because most of the circuit's charges
lie below the default floor of 1e-14 C, and turned a calibration read's split from +0.89 to -0.53 mV. Smaller
steps of the same floor held the slice's calibration reads (splits within 0.21 mV, every dout edge in place) but
not the whole run: with `chgtol=2e-14` (22 % fewer time points on the slice) the macro at the five corners kept
its codes, read_errors and read energy (within 0.3 %) while split_mv moved by 0.4 to 4.1 mV and bl_split_mv by
up to 5.8 mV (tt 46.28 and 18.25 mV against 50.34 and 24.02, fs_hot 50.62 and 23.02 against 54.43 and 27.59),
and `chgtol=1.5e-14` still moved them by 1.5 and 1.8 mV at tt. Not kept.

**Levers that did nothing.** `abstol=1e-11` and `itl4=25` left the slice's time points and iterations as they
were (12241 and 12228 iterations), so every rejected point is a truncation-error rejection, not a Newton
failure. `option trtol=7` in the control block had no effect: ngspice sets the factor back to 1 when the
transient starts. `set xtrtol` at 1.25 and 1.5 left the slice exactly as at 1. Huge pages for ngspice's heap (`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`) gave 158.7 s of
analysis against 156.5 s in the same conditions. Netlist expansion and parsing take about 16 s of a run, and the
saved vectors a fraction of a second.

**A coarser maximum step moved the short benches too.** In se_codes a maximum step of 500 ps or 1 ns in place of
200 ps took only 2.6 to 4.3 % of the iterations off and moved splits by 4.3 and 6.7 mV, bitline splits by 9.6
and 23.5 mV and the row decoder's energy by up to 19 %. In the search deck (drift and column_mc) the same steps
moved the latch at se by 3.7 and 4.2 mV (ss_cold, sample 1). In sa_offset a 20 ps step in place of 10 ps moved
an offset from -1.85 to -4.45 mV and the iso edge from 29.3 to 34.4 ps (ss_cold). Transients cut to 14.3 ns
(se_codes), 13.5 ns (model) or 14.5 ns (search), or a first step of 50 or 100 ps, gave identical figures and
0.3 to 2 % fewer points, too little to keep. Each was run with `signoff sim` at one corner on one pinned core,
2026-12-26.

**Operating-point settings that only looked cheaper.** The search and se_codes runs start from their .ic states,
and ngspice's first plain Newton solve fails there in most cold runs before gmin stepping finds the point.
`noopiter`, which goes straight to gmin stepping, is kept: it reaches the same point to six digits in about half
the iterations. `gminfactor=1000` looked cheaper still at ss_cold, but at ff_hot gmin stepping then failed and
fell back to source stepping 4 to 16 times a sample. `gminfactor=100` and `gminsteps=4 gminfactor=1000` were
fast at some corners and slow at others, and neighbouring values (a factor of 70 or 150, `itl2` of 40 or 70)
took 29 to 48 s at sf_cold against 27 s, so none of them is a setting that holds. Nodesets on 124 internal nodes
of the timing path cut its operating point from 465 to 90 iterations but tie the deck to the cells' internal
nodes, and were not kept. The se_delay node between the two off PMOS devices of its first stage (`s1m`) is set
by leakage alone, 1.59 V at sf_cold, and may be why the cold operating points are slow; a nodeset on it alone
did not help.

## Datasheet

**Drift stated for one move only.** The datasheet and the README said that a die drifting between 1.95 V
125 C and 1.6 V -40 C must be reset and that the other diagonal read every pattern back, which reads as if a
change of temperature at a regulated supply were safe. It is not. At 1.6 V the first passing code rises from 1
at -40 C to 4 at 125 C at tt (0 to 3 at sf), and two guard codes do not cover three. The drift bench moves
supply and temperature together, so it never ran that move. A run of the whole core on transistors (extracted
column in all 16 places, the held code set from sources, tt and sf) read wrong at 1.6 V 125 C with the code
calibrated at 1.6 V -40 C. The same move on the drift bench's far column, in a copy whose search deck sets both
supply lists to 1.6 V (`signoff sim signoff/yerlatch.toml drift --corner tt,sf_cold --at diagonal=1 -j 2`,
2026-12-26), gave held codes of 3 (tt) and 2 (sf_cold) from the cold search against first passing codes of 4
and 3 hot, 2 failed reads at each corner, both in the cold-to-hot direction, and smallest latch splits at
sense-enable of 1.8 and 0.6 mV. Fix: the documents say that a held code is valid at the supply and temperature
of the last reset and that the macro must be reset after any change of either, and `drift_after_calibration`
in `signoff/pending` names the move. The circuit and the drift bench are unchanged.

**Read energy without the data inputs' switching.** The read energy figures come from the macro bench, whose
sequencer changes `din` only for writes, and the documents did not say so. The input latches are open while
`clk` is low, so a `din` that changes during reads switches the 16 data latches and the write drivers' inputs in
every read, which the figures leave out. Fix: the datasheet and the README state that the figures hold `din`
through the reads.
