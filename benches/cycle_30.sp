sacram back-to-back writes and reads at a 30 ns period
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/cycle_30.spice
.include $ROOT/benches/readback.spice
.end
