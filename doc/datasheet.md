# Yerlatch datasheet

Yerlatch is a 16-word by 16-bit synchronous SRAM macro on SKY130 for a 1.8 V supply (1.6 to 1.95 V) and
-40 to 125 C. Its sense-enable delay is calibrated after every reset by the macro's own controller, so the
sense amplifier fires on a usable bitline split at any process, supply and temperature in range. Measured
figures are in the results table of the README, each with the run that made it.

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

## Operation

The address, data and control inputs pass through latches that are open while `clk` is low, so they must be
stable from before the rising edge until the falling edge of a cycle that accesses the macro. The high phase
of the clock is the access and the low phase is the bitline precharge.

A read raises `pre_b`, which ends the bitline precharge, and then lowers the global `iso` line, so every sense
amplifier's latch follows its bitlines. The word lines rise a few gates after a replica row beside the final
decode. That replica starts the sense-enable delay line, whose programmable stage discharges through copies of
the bitcell's read stack, so the delay follows the cell current. At the sense moment `iso` rises and closes the
isolation of all 16 amplifiers, and the same trigger drops the word line. A detector on `iso` then raises the
global `se` line, which fires every footer. The output latch takes the result and holds it through later
writes and idle cycles.

A write drives the bitlines from `din` while the word line is high. `iso` stays high through writes, idle cycles and
precharge, so the sense amplifiers never see a written bitline.

## Calibration

After `rst_n` rises, the controller waits for two falling clock edges, writes a checkerboard (0x5555) into
word 15 and its inverse into word 0. It reads word 0 and then word 15 at each code from 0 upward until word 15
reads back. It repeats the search from that code with the inverse pattern, adds two codes of guard (saturating
at 15), holds the code and raises `ready`. The read of word 0 before each read of word 15 leaves the bitlines
with the opposite history, so a code that gives no split fails. Words 0 and 15 are overwritten by calibration
and may be used freely afterwards.

The code register and the port multiplexer change only on falling clock edges, so a reset never cuts an
access in half. If no code passes, `cal_code` holds 15 and `cal_fail` rises with `ready`. A code is chosen
for the supply and temperature at reset. Between calibration and use the supply and temperature may move
anywhere in range, and the two guard codes must cover that drift. The README gives the measured split after
such a drift at each process corner; where it is below 60 mV, a system that cannot bound the drift should reset
the macro after a large change of supply or temperature.

## Controller layout

The controller is placed and routed by the kit's stock OpenROAD flow. Its area, power and slack are in the
README's "Controller implementation" section.

![Routed controller, every layer of the final GDS](ctrl_layout.png)

## Limits

| row | limit |
|---|---|
| read errors, checkerboard and inverse, every corner | 0 |
| read errors, walking ones and zeros, typical | 0 |
| cycles from reset release to `ready` | 64 at most |
| bitline split at sense-enable, calibrated code | 60 mV at least |
| clock-to-data read access | 5 ns at most (3.5 ns stretch) |
| read energy per 16-bit access, typical | 6 pJ at most |
| sense-amplifier offset sigma | 12 mV at most |
| read static noise margin, mean minus three sigma | 80 mV at least |
