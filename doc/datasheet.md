# Yerlatch datasheet

Yerlatch is a 16-word by 16-bit synchronous SRAM macro on SKY130 for a 1.8 V supply (1.6 to 1.95 V) and
-40 to 125 C. Its sense-enable delay is calibrated after every reset by the macro's own controller, so the
sense amplifier fires on a usable bitline split at any process, and at the supply and temperature of the last
reset within that range.

Every figure below names the run that made it and whether it comes from the error model, the schematic or
the drawn and extracted column. Runs are of 2026-12-25 on this machine, one ngspice thread a run. "Extracted"
means the drawn column, extracted with its capacitances, in all 16 places, with every other block as its
schematic. The five corners are those of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C),
ff_hot (ff, 1.95 V, 125 C), sf_cold (sf, 1.6 V, -40 C) and fs_hot (fs, 1.6 V, 125 C).

## Pins

| pin | direction | function |
|---|---|---|
| `clk` | in | clock, 100 MHz nominal; an access starts on the rising edge |
| `rst_n` | in | asynchronous reset, low active; release starts calibration |
| `cs` | in | chip select, sampled at the rising edge |
| `we` | in | write enable, sampled at the rising edge |
| `addr[3:0]` | in | word address |
| `din[15:0]` | in | write data |
| `dout[15:0]` | out | read data, held until the next read |
| `ready` | out | high once calibration has ended; accesses before it are ignored |
| `cal_fail` | out | high with `ready` when no code read word 15 back |
| `cal_code[3:0]` | out | delay code in use |
| `vdd_col` | supply | bitcells, precharge, sense amplifiers, write drivers |
| `vdd_timing` | supply | phase generator, sense-enable delay, row decoder |
| `vdd_io` | supply | clock buffer, input latches, output latches |

## Operation

The address, data and control inputs of the core pass through latches that are open while `clk` is low and
close at the rising edge. The high phase of the clock is the access and the low phase is the bitline
precharge. The controller drives the core's inputs on the falling edge, half a cycle before they are used.

A read raises `pre_b`, which ends the bitline precharge, and then lowers the global `iso` line, so every sense
amplifier's latch follows its bitlines. The word lines rise a few gates after a replica row beside the final
decode. That replica starts the sense-enable delay line, whose programmable stage discharges through copies of
the bitcell's read stack, so the delay follows the cell current. At the sense moment `iso` rises and closes the
isolation of all 16 amplifiers, and the same trigger drops the word line. A detector on `iso` then raises the
global `se` line, which fires every footer. The output latch takes the result and holds it through later
writes and idle cycles.

A write drives the bitlines from `din` while the word line is high. `iso` stays high through writes, idle
cycles and precharge, so the sense amplifiers never see a written bitline.

## Calibration

After `rst_n` rises, the controller waits for two falling clock edges, writes a checkerboard (0x5555) into
word 15 and its inverse into word 0. It reads word 0 and then word 15 at each code from 0 upward until word 15
reads back. It repeats the search from that code with the inverse pattern, adds two codes of guard (saturating
at 15), holds the code and raises `ready`. The read of word 0 before each read of word 15 leaves the bitlines
with the opposite history, so a code that gives no split fails. Words 0 and 15 are overwritten by calibration
and may be used freely afterwards.

The code register and the port multiplexer change only on falling clock edges, so a reset never cuts an
access in half. If no code passes, `cal_code` holds 15 and `cal_fail` rises with `ready`.

Calibration at each corner, macro bench (`signoff sim signoff/yerlatch.toml macro --corner C`, extracted):

| corner | first pass, checkerboard | first pass, inverse | code held | cycles to `ready` | latch split at sense-enable (mV) |
|---|---|---|---|---|---|
| tt | 3 | 3 | 5 | 19 | 50.3 |
| ss_cold | 1 | 1 | 3 | 15 | 14.5 |
| ff_hot | 4 | 4 | 6 | 21 | 47.3 |
| sf_cold | 0 | 0 | 2 | 13 | 10.3 |
| fs_hot | 4 | 4 | 6 | 21 | 54.4 |

The split at the held code misses the 60 mV that the specification asks at every corner. With no mismatch a
latch resolves a split of a few tenths of a millivolt correctly, and the far cell gives that much through a
word line still below threshold, so the first pass sits where the split has barely begun. The design review
(R24) and `signoff/pending` give the attempts.

The latch split at every code (se_codes bench, far column with its timing path, extracted, both stored values)
is plotted with the model's prediction below. Two codes above the first pass the split climbs by 30 to 90 mV a
code at the cold corners and at tt, and it stops near 450 to 550 mV at the cold corners, where the PMOS
isolation pair no longer passes the low bitline.

![Latch split at sense-enable against code, transistors and model](split_per_code.png)

### Drift after calibration

The code held is valid at the supply and temperature of the last reset. The macro must be reset after any
change of supply or temperature across the range, because a change of temperature alone can make reads fail. A
code calibrated at 1.6 V and -40 C failed at 1.6 V and 125 C in a run of the whole core on transistors at tt
and sf (extracted), and on the drift bench's far column with its supply held at 1.6 V in both directions (tt
and sf_cold, extracted, 2026-12-26, doc/failures.md). The drift bench as it stands moves supply and temperature
together and does not run that move.

The drift bench calibrates at one extreme (1.95 V 125 C or 1.6 V -40 C) and reads both patterns at the other,
for each process (extracted): 2 reads failed at tt, ss_cold, ff_hot and sf_cold and none at fs_hot, because the
first pass is code 4 hot and high against 1 cold and low. Along the other diagonal (1.95 V -40 C against 1.6 V
125 C, `make crossings`, schematic column) every read passed with a smallest split of 1.6 to 3.5 mV. That is
the result of one bench on the schematic column, not a direction in which drift is safe.

### Mismatch

The column_mc bench runs the calibration search on the far column with mismatch and reads both patterns at the
code it holds (`make mismatch`, 30 fixed-seed samples at each corner, extracted): no read failed in 150
samples. The held split ranged over 2.3 to 198.5 mV. The sense amplifier's input offset (sa_offset bench, 30
samples, schematic) has a sigma of 6.2 to 6.8 mV and a mean of -7.4 to -16.7 mV toward a low latch node, a
built-in offset that calibration absorbs because every column has it.

## Timing

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | source |
|---|---|---|---|---|---|---|
| clock to `dout`, worst bit and read (ns) | 1.332 | 2.221 | 1.067 | 1.980 | 1.709 | macro bench, extracted |
| access limit (ns) | 5 | 5 | 5 | 5 | 5 | specification (3.5 stretch) |

Address setup and hold of a read at the macro's pins, from the clock's rising edge to the address edge, both at
half the supply (setup_hold bench, `signoff sim signoff/yerlatch.toml setup_hold --corner C`, far column with
its timing path at code 8, extracted, bisection to 5 ps). A negative setup means that the address may still
change after the clock edge, because the input latches close on the buffered clock.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| address setup (ns) | -0.114 | -0.215 | -0.110 | -0.099 | -0.172 |
| address hold (ns) | 0.143 | 0.267 | 0.128 | 0.243 | 0.154 |

The controller drives the core's inputs with budgets of 1.0 ns of setup and 0.5 ns of hold (its SDC), which
cover these figures at every corner. Data and control inputs pass through the same kind of latch on the same
clock, but their setup and hold have not been measured.

## Energy and idle current

Read energy at tt is 6.886 pJ a 16-bit access (macro bench, extracted, mean of the timed reads), against the
6 pJ limit: 2.059 pJ from `vdd_col`, 3.624 pJ from `vdd_timing` and 1.203 pJ from `vdd_io`. At the other corners
it is 5.200 (ss_cold), 9.644 (ff_hot), 5.209 (sf_cold) and 5.813 pJ (fs_hot). The bench holds `din` through
the reads and changes it only for writes. The input latches are open while `clk` is low, so a `din` that
changes during reads also switches the 16 data latches and the write drivers' inputs in every read, which these
figures leave out. They leave the controller out too, since it runs as a digital model in the macro bench; the
flow's power report gives the controller 2.2 to 3.2 pJ a cycle (Controller).

The shares below come from the column_energy bench (one column, schematic) and from se_codes at the code held
(extracted). They add to 5.53 pJ, and the macro's clock buffer and input latches beyond what se_codes holds
account for the rest.

![Read energy shares at tt against the plan's budget](energy_shares.png)

Idle current, clock stopped low and every input low, from a 40 ns transient after an operating point under the
power-up states (idle bench, `signoff sim signoff/yerlatch.toml idle --corner C`, extracted):

| corner | `vdd_col` (uA) | `vdd_timing` (uA) | `vdd_io` (uA) | total (uA) |
|---|---|---|---|---|
| tt | 0.0075 | 0.024 | 0.0088 | 0.040 |
| ff_hot | 4.61 | 32.5 | 7.51 | 44.6 |
| fs_hot | 5.32 | 5.87 | 2.26 | 13.4 |

At ss_cold and sf_cold the operating point under the power-up states had not converged after 11 and 16 minutes
of dynamic gmin stepping, and those runs were stopped, so the idle current at the cold corners is not measured.

## The drawn column

The column (16 bitcells, precharge, sense amplifier and write driver) is drawn by `layout/column.py` with
gdstk under logic rules. It passes Magic DRC and netgen LVS in the column configuration
(`signoff run signoff/column.toml`), and its extraction with capacitances replaces all 16 columns in the macro,
walk, se_codes, drift and column_mc benches.

![Drawn column](column_layout.png)

## Error model

The model (`model/`, `make model CORNER=C`) predicts the latch split at sense-enable at every code and the
read-failure probability of one bit. Its bench takes every parameter from block simulations at the same
corner, through the netlist that signoff gives it:

| block simulation | gives |
|---|---|
| bitcell, DC sweep of word line and bitline | read current of the selected cell and leakage of the others |
| sense amplifier, DC sweep of gate, latch node and bitline | current through the isolation device |
| extracted column, 10 uA and 100 uA sinks | C(V) of bitline and latch node, the isolation channel, the coupling of each pair, the levels that precharge release and iso opening leave |
| timing path with the column's loads, every code | the far word line's waveform, each code's iso edge and se moment |
| sense amplifier, .noise | noise on the latch nodes as isolation closes (an estimate: ngspice has no periodic noise and its devices are silent in transient) |

The split comes from the cell current integrated on both sides of the column, each latch node following its
bitline through the isolation device until `iso` shuts it, with the channel charge that leaves as `iso` rises.
The failure estimate takes the offset as a Gaussian with the mean and sigma of the sa_offset bench at that
corner (`model/sa_offset.csv`, generated by `make offsets` from 30 samples, schematic), with the noise added in
quadrature. The code that calibration would choose is the first code whose split beats the mean offset, plus
two. The drawn column's built-in offset is smaller than the schematic's at the cold corners (R24), so the
transistor calibration chooses earlier codes than the model.

Model bench at the five corners (`signoff sim signoff/yerlatch.toml model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 5`,
2026-12-25), the model against the far column on transistors (extracted) at every code:

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| largest error over codes of 30 mV or more (%), limit 15 | 9.97 | 12.07 | 25.26 | 27.41 | 16.01 |
| first code past the mean offset, code chosen | 4, 6 | 3, 5 | 6, 8 | 3, 5 | 5, 7 |
| modelled split at the chosen code (mV) | 113.3 | 125.1 | 135.6 | 146.3 | 107.5 |
| transistor split at the chosen code (mV) | 118.9 | 132.7 | 136.6 | 158.9 | 108.0 |
| bit failure at the chosen code (ppm), stretch limit 1 | 8e-48 | 1e-69 | 7e-61 | 6e-102 | 2e-41 |
| bitline, latch-node capacitance (fF) | 18.0, 10.5 | 18.6, 10.8 | 17.6, 10.5 | 17.4, 10.4 | 19.1, 11.1 |
| noise on the latch nodes, rms (uV, estimate) | 994 | 872 | 1122 | 873 | 1121 |
| mean delay step a code (ps) | 26.38 | 42.75 | 15.87 | 32.78 | 31.61 |

Above the onset the model is within 10 % of the transistors at every corner. At the first code past 30 mV
it is low by 10 % (tt) to 27 % (sf_cold), because there the latch split comes mostly from the isolation
pair's charge as `iso` rises, which the model underestimates (doc/failures.md). The model_split_agreement
row is open at ff_hot, sf_cold and fs_hot. The bit-failure figures take the schematic's offset mean; at the
codes that the macro's calibration holds on transistors (5, 3, 6, 2, 6) the model gives 6.5e-4, 4.4e5,
1.3e3, 8.0e5 and 2.7e-8 ppm, since at ss_cold, ff_hot and sf_cold those codes sit on the slow start of the
split.

![Modelled read-failure probability of one bit against code](failure_per_code.png)

The model's tests reproduce the specification's two hand estimates from its own functions: a 1 mm by 1 um poly
line at 10 ohm/sq with 1.174 pF of load gives 10 kohm, 11.7 ns lumped and 4.5 ns distributed, and read currents
of 875 and 452 uA, 663 uA on average, develop 100 mV on 0.1 pF in 15 ps. The far word line crosses 16 columns
of about 3 um on metal, whose resistance is tens of ohms, so its RC delay is far below a picosecond and the
model takes the word line's waveform from the timing path's simulation.

## Controller

The controller's calibration, port multiplexer and reset are checked by a self-checking Icarus bench around a
behavioural core whose reads fail below the model's first passing code at each corner (ctrl_bench: 0 failed
checks), and a reset test that fails on any unknown output (ctrl_reset: 0). The kit's stock OpenROAD flow
places and routes it at the slow and fast library corners with a 5 % derate: no routing violation, 0.187 ns of
worst setup slack and 0.177 ns of worst hold slack, 334 cells and 2486 um2 of cell area, 0.219 mW at the slow
corner and 0.323 mW at the fast corner at the default activity (`make flow`, 2026-12-25). The README gives the
checks and the SDC.

![Routed controller, every layer of the final GDS](ctrl_layout.png)

## Limits

| row | limit |
|---|---|
| read errors, checkerboard and inverse, every corner | 0 |
| read errors, walking ones and zeros, typical | 0 |
| cycles from reset release to `ready` | 64 at most |
| latch split at sense-enable, calibrated code | 60 mV at least |
| clock-to-data read access | 5 ns at most (3.5 ns stretch) |
| read energy per 16-bit access, typical | 6 pJ at most |
| sense-amplifier offset sigma | 12 mV at most |
| read static noise margin, mean minus three sigma | 80 mV at least |
| model against transistors, split at sense-enable | 15 % at most |
| modelled bit failure at the chosen code, worst corner | 1 ppm at most (stretch) |
