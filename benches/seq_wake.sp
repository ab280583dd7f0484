sacram_seq routed netlist at 25 MHz, wake-up to ACTIVE with pd held low, every settle code
.include $ROOT/benches/stim/seq_wake.spice
.include $ROOT/benches/seq_circuit.spice
.end
