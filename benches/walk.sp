yerlatch walk: calibration, then walking ones and zeros over all words

.model bench_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/walk.vvp"]

.include $ROOT/cells/column.spice
.include $ROOT/cells/array.spice
.include $ROOT/cells/core.spice
.include $ROOT/benches/macro_harness.sp
.include $ROOT/benches/macro_run.sp
.end
