sacram checkerboard pattern
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/pattern.spice
.include $ROOT/benches/readback.spice
.end
