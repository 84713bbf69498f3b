column_mc: calibration search and both patterns at the chosen code, far column with mismatch
.param drift=0
.param diagonal=0
.include $ROOT/benches/search.sp
.end
