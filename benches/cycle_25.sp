sacram back-to-back writes and reads at a 25 ns period
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/cycle_25.spice
.include $ROOT/benches/readback.spice
.end
