# Crossings of the ranges

The five corners hold supply and temperature at the ends that the plan expects to be worst. We also ran each block's shortest bench once with the corner's process and the other end of one range, to catch a block that only fails away from the corners. Every run is `bash scripts/crossings.sh`, which calls `signoff sim signoff/sacram.toml BENCH --corner CORNER --at SETTING --samples 0`, so each figure is one nominal run of the schematic. Benches whose rows fix the supply (write margin at 1.0 V) keep it.

| Crossing | Process, supply, temperature | Hold SNM (mV) | Write margin (mV) | Half-select droop (mV) | Sense offset (mV) |
|---|---|---|---|---|---|
| ss_cold, temp=70 | ss, 1.0 V, 70 C | 250.4 | 284.5 | 9.6 | -2.03 |
| ff_hot, vdd=1.0 | ff, 1.0 V, 70 C | not run, the bench has no supply | 448.6 | 12.7 | -0.02 |
| ff_hot, temp=0 | ff, 1.2 V, 0 C | 208.5 | 574.5 | 15.1 | -0.02 |
| sf_cold, temp=70 | sf, 1.2 V, 70 C | 198.8 | 696.0 | 15.2 | -0.02 |
| fs_hot, temp=0 | fs, 1.0 V, 0 C | 257.5 | 213.5 | 8.8 | -0.76 |

The hold SNM bench runs on `vret` alone, so a supply crossing does not apply to it. The write margin at sf, 70 C is high because both flip levels sit near 0.7 V there.

| Crossing | clk to rwl (ns) | clk to q, stand-in replica (ns) | write pulse (ns) | control errors | header wake (ns) | vdda in retention (mV) | sequencer cycles to ready |
|---|---|---|---|---|---|---|---|
| ss_cold, temp=70 | 4.07 | 8.92 | 8.54 | 0 of 316 | 7.3 | 684 | 3 |
| ff_hot, vdd=1.0 | 2.70 | 5.66 | 5.23 | 0 of 316 | 4.3 | 691 | 3 |
| ff_hot, temp=0 | 1.61 | 3.43 | 3.44 | 0 of 316 | 3.1 | 690 | 3 |
| sf_cold, temp=70 | 1.96 | 4.30 | 4.89 | 0 of 316 | 3.4 | 681 | 3 |
| fs_hot, temp=0 | 4.05 | 8.62 | 6.63 | 0 of 316 | 8.5 | 691 | 3 |

Every block kept working, and no figure came near its limit. The shortest write pulse is 3.44 ns at ff, 1.2 V, 0 C, above the 3 ns floor that the control bench checks. The whole-macro access bench also ran once at fs, 1.0 V, 0 C (`signoff sim signoff/sacram.toml access --corner fs_hot --at temp=0`, 0.2 ns time step): every bit read as written and the access time was 11.00 ns, against 20 ns. There are no kit resistors or capacitors in the design, so no passive crossing applies.

The read-margin bench (the addressed bitline split when `sae` rises, on the extracted tile) also ran once at fs, 1.0 V, 0 C (`signoff sim signoff/sacram.toml read_margin --corner fs_hot --at temp=0`): both reads resolved the right way and the split was 460.8 mV, against the 65 mV floor.
