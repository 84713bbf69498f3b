# Yerlatch

Yerlatch is a 16-word by 16-bit synchronous SRAM macro on SKY130 at 1.8 V, for the sample and configuration buffer
of a sensor chip. It reads every word from 1.6 to 1.95 V and from -40 to 125 C because it calibrates its own
sense-enable timing after reset. A controller writes a known pattern into word 15 and its inverse into word 0,
steps a 4-bit delay code up from the shortest delay until word 15 reads back, adds two codes of guard and holds
the result. The sense-enable delay line starts beside the final row decode, and its programmable stage is starved
by replicas of the bitcell's read stack, so the delay follows the cell current. Calibration absorbs the rest: the
untracked spread between the sense path and the word-line path, sense-amplifier offset and replica mismatch.

Every analog block is a hand-written SPICE subcircuit on the kit's transistors. The controller is synthesisable
SystemVerilog and runs inside ngspice through `d_cosim` in the macro benches.

## Block diagram

```
            clk  rst_n  cs  we  addr[3:0]  din[15:0]            ready  cal_fail  cal_code[3:0]
             |     |     |   |      |          |                   ^       ^         ^
             |  +--v-----v---v------v----------v-------------------+-------+---------+--+
             |  | controller (rtl/yerlatch_ctrl.sv): reset sync, calibration engine,    |
             |  | port mux, code register (falling edge), readback compare              |
             |  +--+---------------------------+--------------------------------^------+
             |     | cs/we/addr/din             | code[3:0]                      | dout
   +---------v-----v----------------------------v--------------------------------+------+
   | core (cells/core.spice, transistors; vdd_col, vdd_timing, vdd_io)                  |
   |  clock buffer -> 22 input latches (kit dlxtn, open while clk is low)               |
   |  phase_gen: pre_b, rd, wen, wl_early, then wl_en three inverters and a NOR later   |
   |  wl_early -> se_delay: replica row, starved stage (code), domino, iso driver,      |
   |              detector -> se; sensed drops wl_en                                    |
   |  row_decoder --wl[15:0]--> array: 16 x column (drawn and extracted)                |
   |                            column = 16 bitcell + precharge + sense_amp            |
   |                                     + write_driver; iso and se across all 16      |
   |                            q/qb -> dout_latch -> dout                              |
   +------------------------------------------------------------------------------------+
```

## Sense path

A read raises `pre_b` and `rd`; `rd` pulls the global `iso` line low, so the latch of every sense amplifier
follows its bitlines through a 2 um PMOS isolation pair. Two gates after the clock, `wl_early` starts a replica
of the final row NAND and driver into a light load, and the replica row turns on four copies of the cell's read
stack, which discharge the starved node through the code's binary-weighted load (9 fF a unit). The rows' own
`wl_en` follows three inverters and a NOR later, so at code 0 isolation closes before the far cell conducts.
When the starved node trips, a domino stage pulls `iso` up (the sense moment) and raises `sensed`, which drops
`wl_en` through one gate. A detector on `iso`, a NAND3 of `iso`, `sensed` and `rd`, fires the global `se` line
only when `iso` is near the supply, so every footer fires after its isolation has closed. The starved node,
`sensed`, `iso` and `se` are set once in a read and released when `rd` falls; `iso` stays high through writes,
idle cycles and precharge.

## Results

Figures of the schematic (every block as transistors; the column is not drawn yet, so rows that name the
extracted column are judged on the schematic). Runs of 2026-12-25 on this machine, one ngspice thread each:
macro and walk rows from `signoff sim signoff/yerlatch.toml macro --corner C -j 1` (and `walk --corner tt`),
the rest from `signoff sim signoff/yerlatch.toml sa_offset snm column_rw dout_latch decoder phase_gen -j 2`.

| row (lock) | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|
| checkerboard_errors (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met, schematic |
| walking_errors (bits) | 0, tt | 0 | | | | | met, schematic |
| calibration_cycles | at most 64 | 19 | 23 | 19 | 19 | 21 | met |
| split_at_sense (mV) | at least 60 | 512.2 | 707.4 | 469.5 | 822.9 | 418.4 | met, schematic |
| access_time (ns) | at most 5 | 1.217 | 2.052 | 0.971 | 1.743 | 1.582 | met, schematic |
| access_time_stretch (ns) | at most 3.5 | 1.217 | 2.052 | 0.971 | 1.743 | 1.582 | met, schematic |
| read_energy (pJ) | at most 6, tt | 11.37 | 8.52 | 15.57 | 8.13 | 10.19 | **unmet**, pending |
| sense_offset_sigma (mV, 30 samples) | at most 12 | 5.94 | 5.45 | 6.87 | 5.22 | 6.67 | met |
| read_snm, mean - 3 sigma (mV, 30 samples) | at least 80 | 372.4 | 350.0 | 346.5 | 292.3 | 358.5 | met |
| model_split_agreement | at most 15 % | | | | | | pending: model not built |
| model_bit_failure (stretch) | at most 1 ppm | | | | | | pending: model not built |
| controller_bench, controller_reset | 0 | | | | | | pending: not built |
| controller_route, _setup, _hold, _derate | | | | | | | pending: flow script not built |

Rows of the project's own configuration, same runs:

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| checkerboard_errors_typical (bits) | 0, tt | 0 | | | | |
| calibration_searches: first passing code | at least 1 | 3 | 5 | 3 | 3 | 4 |
| precharge_before_wordline (ns), code 15 | at least 0 | 0.223 | 0.387 | 0.155 | 0.298 | 0.307 |
| wordline_before_precharge (ns), code 15 | at least 0 | 0.198 | 0.333 | 0.145 | 0.245 | 0.274 |

Calibration at each corner (macro bench, same runs): first passing code of the checkerboard search kA, of the
inverse search kB, and the code chosen (kB + 2):

| corner | kA | kB | code | split at sense-enable, mV |
|---|---|---|---|---|
| tt | 3 | 3 | 5 | 512.2 |
| ss_cold | 5 | 5 | 7 | 707.4 |
| ff_hot | 3 | 3 | 5 | 469.5 |
| sf_cold | 3 | 3 | 5 | 822.9 |
| fs_hot | 4 | 4 | 6 | 418.4 |

At tt, `make cal` lists the calibration reads of word 15: codes 0, 1 and 2 fire sense-enable before any split
(0.0 mV) and fail; code 3 passes with 60.4 mV (checkerboard) and 75.0 mV (inverse); the guard of two codes
gives 512.2 mV at the chosen code 5.

Simulation cost (R10): reset and 10 cycles of the macro at ss_cold took 394 s of wall time on one thread,
with about nine runs sharing eight cores (2026-12-25, truncation-error factor 7; the factor is now 1, which costs
about a third more). A whole macro run (reset, calibration, 65 accesses) takes 24 to 29 minutes a corner on one
thread with six runs sharing eight cores (2026-12-25).

Bench times in CI (`.ci/run` on a clean clone with an empty HOME, 2026-12-25, 27 minutes in all; `signoff run`
took 1638 s for its spec check), from each run folder's deck and log times:

| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| macro | 1473 s | 1539 s | 1416 s | 1636 s | 1391 s |
| walk | 1478 s | | | | |
| sa_offset, each of 30 samples | 5 to 8 s | 5 to 8 s | 5 to 8 s | 5 to 7 s | 5 to 6 s |
| snm, each of 30 samples | under 1 s | under 1 s | under 1 s | under 1 s | under 1 s |
| phase_gen | 24 s | 24 s | 23 s | 24 s | 19 s |

The design benches column_rw, dout_latch, decoder and se_codes print figures for the blocks but carry no row, so
`signoff run` does not run them; run them with `signoff sim signoff/yerlatch.toml BENCH --corner C`. The last
runs of column_rw, dout_latch and decoder (2026-12-25, all five corners, schematic) gave col_errors 0, latch_errors 0
and wl_wrong 0 at every corner. se_codes (one column with its phase and delay blocks, 2026-12-25) first reads back
at code 4 at tt (93.2 mV), 6 at ss_cold (327.4 mV) and 3 at ff_hot (54.7 mV).

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and
Icarus `d_cosim` (`ivlng`), Icarus Verilog 13, Yosys with `read_slang`, and Python 3 with the packages in
`requirements.txt`. Install the Python packages first:

    python3 -m pip install -r requirements.txt

Run the whole macro (controller in `d_cosim`, every analog block as transistors) at a process corner, supply and
temperature, and print its figures:

    make sim CORNER=ss VDD=1.6 T=-40

Run the project's tests and the sign-off, as CI does:

    make test

`make test` runs the short tests in `tests/`, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending` with its reason.

| target | what it does |
|---|---|
| `make sim CORNER= VDD= T=` | whole macro at a corner (tt, ss, ff, sf, fs or a lock corner name), supply and temperature |
| `make cal` | the same run, then the chosen code, the split at sense-enable, and the split of each calibration read |
| `make tables` | regenerates the gm/ID, gate-delay and cell-read tables in `tools/tables/` |
| `make netlists` | regenerates the array, core and macro bench harness from `tools/gen_netlists.py` |
| `make test` | short tests, sign-off and the pending list |
| `make model`, `make layout` | not built yet; they stop with a message |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one block a file; `array.spice` and `core.spice` are generated |
| `benches/` | ngspice decks and their measurement scripts |
| `rtl/` | the controller |
| `tb/` | the macro bench's sequencer and its `d_cosim` wrapper |
| `tools/` | the sizing-table generator, the kit header writer and the netlist generator |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `doc/` | design review, design failures |
| `tests/` | short tests; inputs written here are in `tests/cases/` |
