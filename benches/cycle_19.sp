sacram back-to-back writes and reads at a 19 ns period
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/cycle_19.spice
.include $ROOT/benches/readback.spice
.end
