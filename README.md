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
   | core (cells/core.spice, transistors)                                               |
   |  clock buffer -> 22 input latches (kit dlxtn, open while clk is low) -> phase_gen   |
   |                  (pre_b, wl_en, wen, start, iso)                                    |
   |  row_decoder ----wl[15:0]----> array: 16 x column                                   |
   |  start -> se_delay (code) ----se---->  column = 16 bitcell + precharge + sense_amp   |
   |  (beside the final decode)             + write_driver                               |
   |                                        q/qb -> dout_latch -> dout                   |
   +------------------------------------------------------------------------------------+
```

## Results

PENDING_RESULTS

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
