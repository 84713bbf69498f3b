drift: code calibrated at one supply and temperature extreme, read at the other, both ways
.param drift=1
.param diagonal=0
.include $ROOT/benches/search.sp
.end
