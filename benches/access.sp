sacram read access time
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/access.spice
.include $ROOT/benches/readback.spice
.end
