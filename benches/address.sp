sacram address walk, every word distinct from its one-bit neighbours
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/address.spice
.include $ROOT/benches/readback.spice
.end
