sacram_seq routed netlist at 25 MHz, outputs against the RTL
.include $ROOT/benches/stim/seq_spice.spice
.include $ROOT/benches/seq_circuit.spice
.end
