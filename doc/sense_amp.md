# Sense amplifier

The sense amplifier (`cells/sense_amp.spice`) is a latch of cross-coupled inverters with an NMOS footer. One
PMOS isolation pair connects the latch nodes to the bitlines while a read develops its split, and two
inverters on each side buffer the latch nodes into the active-low outputs `q` and `qb`, which drive the output
latch (`cells/dout_latch.spice`). Both control lines are global: `iso` closes the isolation in all 16
columns at the sense moment and `se` fires the footers once isolation has closed at the far column. The
amplifier has no enable logic of its own.

## Ports

| port | function |
|---|---|
| `bl`, `blb` | bitlines |
| `iso` | isolation, closed while high |
| `se` | footer enable, high after isolation has closed |
| `pre_b` | latch precharge, on while low |
| `q`, `qb` | active-low outputs, both high after precharge; `qb` falls when `bl` is the higher bitline |
| `vdd`, `vss` | supply |

## Operation

Both latch nodes are precharged to `vdd` while `pre_b` is low. A read raises `pre_b`, then lowers `iso`, so the
latch nodes follow their bitlines through the isolation pair as the selected cell pulls one bitline down. At
the sense moment `iso` rises in about 20 to 35 ps and the latch keeps the split that it had. When `se` rises,
the footer pulls the common tail down, the latch resolves, and the losing side's buffers pull its output low.
`se` falls with the clock, `iso` stays high, and `pre_b` restores the latch nodes. In a write, idle cycle or
precharge `iso` stays high, so neither the latch nor `dout` sees the bitlines.

The rising `iso` edge couples the channel charge and overlap of the isolation pair into the floating latch
nodes, which end about 0.27 V above `vdd` at tt (2.07 V). The opening edge takes a similar charge from the
floating bitlines, which drop to about 1.56 V at tt before the word line rises.

## Sizes

| devices | size (W/L, um) | reason |
|---|---|---|
| isolation pair | 2/0.15, two fingers | the smallest `iso` line load; see Isolation width |
| pull-downs | 2.8/0.36, two fingers | 1 um2 each for matching, less drain than 4/0.25 |
| pull-ups | 0.46/0.15 (bl side), 0.42/0.15 | restore the winning node only; imbalance as below |
| footer | 1/0.15 | resolves 60 mV in 0.25 ns at ss_cold |
| latch precharge | 0.42/0.15 | the whole low phase is available |
| output buffers | 0.42/0.15 both devices, both stages; 0.5/0.15 in the latch-side first stage | the first stage stays low through the winning node's dip; the wider one sets the built-in offset |

The pull-up on the `bl` side is 10 % wider than the other. Without it, a read with no split hangs metastable
in a noiseless transient at ss_cold and sf_cold, with `q` and `qb` both low until `se` falls. With it, such a
read resolves within the high phase at every corner, to 0 at the cold corners and to 1 at the hot ones. It
moves the offset by -0.06, +0.11, -1.08, +0.12 and -0.26 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot, against
0.03 mV for a symmetric latch. A wider pull-down was tried first. Its gate also lowers that node's share of the
`iso` kick, and the two effects cancelled, so the latch still hung at sf_cold with 2 % of imbalance.

The latch-side first buffer stage is 0.5 um against 0.42 um on the other side. The extra gate load on the latch
node gives the amplifier -6 to -16 mV of offset with no mismatch, so a read whose split is only the far cell's
leakage through a word line below threshold fails, and calibration passes first further up the split's rise.
Calibration absorbs the offset, because every column has it. The latch nodes are sensitive to load: a 1 um
stage gave -42 to -55 mV at ss_cold, sf_cold and fs_hot, and more than the bench could bisect at tt and
ff_hot. In the drawn column the latch-node wiring changes that balance, and the calibration
reads of the macro show 3 mV or less at ss_cold and sf_cold.

## Results

Schematic, all five lock corners, runs of 2026-12-25 on this machine, one ngspice thread each.

| figure | limit or budget | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| offset sigma, 30 samples (mV) | 12 (row), 8 (budget) | 6.54 | 6.35 | 6.81 | 6.20 | 6.65 |
| offset range, 30 samples (mV) | | -24.2 to 0.9 | -19.2 to 5.2 | -30.4 to -4.5 | -20.1 to 3.9 | -23.3 to 2.3 |
| offset with no mismatch (mV) | | -10.6 | -6.4 | -16.0 | -7.4 | -9.5 |
| resolve 60 mV, worst of 30 samples (ns) | 0.3 at ss_cold | 0.185 | 0.296 | 0.146 | 0.259 | 0.248 |
| follow ratio at about 90 mV, bench iso edge | 0.85 | 0.677 | 0.689 | 0.742 | 0.637 | 0.749 |
| iso edge at the amplifier, 10-90 % (ps) | | 24 | 29 | 24 | 27 | 30 |
| iso 90 % to se 10 % (ps) | | 55 to 66 | 88 to 109 | 43 to 51 | 66 to 79 | 78 to 98 |

Commands: `signoff sim signoff/yerlatch.toml sa_offset --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30
-j 2` (offset, resolve) and the same with `--samples 0` (offset with no mismatch), with the 0.5 um latch-side
buffer; the edges and the follow ratio come from the runs before that buffer, with `-j 3 --schematic` and `signoff sim signoff/yerlatch.toml column_energy --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot -j 3 --schematic` (follow ratio). The follow ratio is the latch split where `se`
rises through 10 % of `vdd` over the bitline split where `iso` rises through 10 %, worst of four reads, with
the bench's sharp `iso` edge. In the macro the `iso` line rises in 80 to 110 ps at the far end and the latch keeps following its
bitline as it closes, so the macro's own follow figure (`latch_follows_bitline`) is the one judged.

## Isolation width

The isolation pair sets how closely the latch follows its bitlines, and everything it adds sits on the bitlines
until the sense moment and on the global `iso` line. The sweep below was run with the final sizes at each width
and an equalizing device between the latch nodes that the final cell does not have (about 0.3 fF a node). The
bitline load is the amplifier's capacitance seen from one bitline with isolation open, and the `iso` line is 16
amplifiers and 12 fF of wire switched once a read at tt. Offset sigma comes from 30 samples at ff_hot on
another draw of seeds than the results table.

| width (um) | bitline load (fF) | follow, sf_cold | follow, tt | bitline share (fJ) | amplifier share (fJ) | `iso` line (pJ) | offset, ff_hot (mV) |
|---|---|---|---|---|---|---|---|
| 4 | 14.2 | 0.789 | 0.853 | 17.9 | 71.7 | 0.42 | 6.90 |
| 6 | 18.1 | 0.848 | 0.931 | 20.4 | 73.2 | 0.60 | 7.03 |
| 8 | 22.0 | 0.882 | 0.980 | 22.4 | 74.9 | 0.78 | 7.05 |
| 12 | 29.8 | 0.926 | 1.040 | 25.9 | 78.6 | 1.14 | 6.93 |

Width does not move the offset. It costs bitline and `iso` line energy and slows the bitline. The 85 % row
would need a little more than 6 um at sf_cold with a sharp `iso` edge. The `iso` and `se` lines together have a
budget of 0.45 pJ a read, which the lines meet only near 3 um, so the follow requirement and the read energy
limit cannot both be met with this topology. The pair is 2 um: in the far-column bench at tt, going from 4 um
pairs on a 28 um driver to 2 um pairs on a 16 um driver took 0.37 pJ off `se_delay`'s share of a read
(2026-12-25).

High-threshold isolation devices (`pfet_01v8_hvt`) lower the hot-corner offset to about 4.2 mV at ff_hot on
the sweep's seeds, because the latch nodes lifted above `vdd` by the `iso` kick then no longer turn the
isolation devices back on. They follow worse, so the 85 % row needs 12 um (0.869 at sf_cold), which costs
about 0.3 pJ more on the `iso` line, 4 fJ more on each bitline and 5 fJ more in each amplifier. The standard
devices are kept because the offset stays under the 8 mV budget at every corner.

## Energy

Energy per read for one column at tt, from the `column_energy` bench (`signoff sim signoff/yerlatch.toml
column_energy --corner tt --schematic`, 2026-12-25), each share from its own supply over the whole read cycle,
mean of four reads that each change `dout`:

| share | one column (fJ) | 16 columns (pJ) | budget (pJ) |
|---|---|---|---|
| bitlines (cells, precharge, write driver) | 14.2 | 0.228 | 0.3 |
| sense amplifier (latch nodes, tail, outputs) | 69.5 | 1.112 | 1.3 |
| output latch and buffer | 36.2 | 0.579 | 0.6 |

The amplifier's share is mostly its losing latch node, which swings the whole supply, and the winning node's
dip. `sa_caps` (`signoff sim signoff/yerlatch.toml sa_caps --corner tt`) gives the node capacitances. It was
last run with 8 um isolation pairs, when the losing node averaged 12.9 fF, and the 2 um pair's smaller
latch-side diffusion lowers that.

## Benches

| bench | what it does | figures |
|---|---|---|
| `sa_offset` | offset by bisection on the bitline split, resolve time of a 60 mV split | `offset_mv`, `resolve_ns`, `iso_edge_ps`, `iso_to_se_ps` |
| `column_energy` | one column from its blocks on three supplies: a write, then four reads of about 100 mV | `energy_bitline_fj`, `energy_sense_fj`, `energy_latch_fj`, `follow_ratio`, `bl_split_mv`, `latch_split_mv`, `wordline_after_iso_ps`, `read_errors` |
| `sa_caps` | node capacitances from ac runs in the states in which the nodes switch | `cap_*_ff` |

In `sa_offset` the bitlines are precharged by the column's precharge block and then float, as in a column, and
each is stepped through 10 fF from a source. The bitline capacitance with the amplifier attached is about 47 fF
at tt. The offset is the bitline split where `iso` starts to rise, at the boundary that a bisection of the
source step finds, so it includes the kick of the isolation pair. The bisection starts from the two 60 mV runs
that give the resolve time and stops when its bracket spans 0.07 mV of split, after 11 steps, and the offset is
the mean of the splits at the bracket's ends. A first version fed the bitlines through
5 kohm from `vdd`, which restored the common mode between the two `iso` edges. The latch nodes then sat 0.5 V
above `vdd` at ff_hot and the offset sigma read 10 to 16 mV, an effect of that bench alone.

Both benches drive `iso` through a kit buffer and two inverters of kit devices (12/6 and 24/12 um), because a
kit buffer alone gave about 45 ps at ss_cold with a large undershoot. `se` comes from `iso` through a kit
`and2_4` gated by a read window, which stands in for the detector at the far end of the line and tracks it
over corners. A fixed delay from the `iso` source had given 22 ps between the two lines at ss_cold and 75 ps at
ff_hot, the reverse of what a gate detector does.

The `column_energy` bench first runs the first read with isolation left open to find where the split reaches
100 mV, and then places the sense moment there for all four reads, as calibration would. The bitline
capacitance of the bench's column without the amplifier is 20 fF (12 fF of wire, the cells, the precharge and
the write driver).

## Hazards

The offset at the hot corners grows with the time between `iso` closing and `se` rising. With the latch nodes
lifted above `vdd`, the isolation devices conduct back into the bitlines, and their mismatch acts until the
footer fires. At ff_hot the sigma is 6.92 mV with 43 to 51 ps between the lines. With 8 um pairs it was 7.58 mV
at 44 ps, and 9.79 and 11.7 mV when the read window held `se` back to 250 and 450 ps. The timing block should keep that
gap near the 40 to 60 ps of these benches at the hot corners.

With 8 um pairs the isolation devices' gate capacitance per amplifier was 18.0 fF with isolation open and
10.5 fF closed; the 2 um pairs carry about a quarter of it. The footer's is 0.86 fF.
