column_mc: calibration search and both patterns at the chosen code, far column with mismatch
.param drift=0
.param diagonal=0
.include $ROOT/benches/search.sp
* the search reads 0 first, so the deck loads with word 15 at 0 and spares one reset
.param stored=0
.end
