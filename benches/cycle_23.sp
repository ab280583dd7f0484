sacram back-to-back writes and reads at a 23 ns period
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/cycle_23.spice
.include $ROOT/benches/readback.spice
.end
