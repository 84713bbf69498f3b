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

## Sizing tables and output latch

**Lost vectors in the latch bench.** `linearize` opens a new plot, so vectors made before it were gone and
ngspice stopped with "RHS invalid". Fix: linearize right after `tran`, before any `let` or `meas`.

**False gm/ID near zero gate voltage.** The solver's gmin (1e-12 S) sets a current floor of about 1 pA, which
gave an nfet gm/ID of 2.6 1/V at vgs = 0. Fix: rows below 100 pA/um are dropped from the tables.
