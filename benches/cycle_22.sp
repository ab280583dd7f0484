sacram back-to-back writes and reads at a 22 ns period
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/cycle_22.spice
.include $ROOT/benches/readback.spice
.end
