# sacram datasheet

sacram is a 64-word by 4-bit single-port SRAM macro for the always-on domain of a SKY130 microcontroller. It runs from a 1.0 to 1.2 V periphery supply, keeps its data at 0.7 V in retention, and wakes up by itself within a few clock cycles. Every figure below comes from ngspice runs of the transistor netlists with junction areas. The tile of rows 0 to 3 and columns 0 and 1, with column 0's precharge and sense amplifier, is drawn (below) and simulated as its capacitance-only extraction in every bench that holds it: the access time, the read margin, the write margin, the sense offset and every whole-macro run. The rest of the array and the periphery are schematics with wire loads estimated from the drawn cell pitch (6.4 by 6.5 um) and the tile's extracted 0.20 to 0.33 fF per um. The hold SNM and half-select rows simulate cells outside the tile, on their schematics.

The runs are named by their bench and corner. Unless a row says otherwise, they are the runs of the CI on a clean clone (`signoff run signoff/sacram.toml -j 6`, 0.2 ns time step in the access deck), and the sample statistics are over the 200 fixed seeds (100 for the sense amplifier) that the locked rows ask for.

## Operation

A read or write is presented on the pins and sampled by the rising edge of `clk`. With `cen` low and `wen` high the word at `a[5:0]` appears on `q[3:0]` within the access time and stays there until the next read. With `cen` and `wen` low, `d[3:0]` is written. An edge is accepted only if `ready` was 1 before it. Each access times itself: the replica column fires the sense amplifiers, and each `q` latch is set or reset by the rail of the addressed amplifier once it has decided, and the write ends after a delay line of seven long-channel inverters. No access depends on the clock's low phase, and every access finishes well inside the 40 ns period of the fastest allowed clock (25 MHz).

Setting `pd` asks for retention. The access sampled with `pd` = 1 completes, `ready` falls, and one cycle later the header moves the array supply from `vdd` to `vret`. The precharges are off and every wordline is low while the array is in retention. When `pd` returns to 0 the sequencer closes the active switch, waits `settle`+1 cycles, turns the precharges on, and raises `ready`.

| State | Array supply | Precharge | ready | Next |
|---|---|---|---|---|
| RET | vret | off | 0 | WAKE when `pd` = 0 |
| WAKE | vdd | off | 0 | PRE after `settle`+1 cycles, RET if `pd` = 1 |
| PRE | vdd | on | 0 | ACTIVE, RET if `pd` = 1 |
| ACTIVE | vdd | on | 1 | DOWN when `pd` = 1 |
| DOWN | vdd | on | 0 | RET |

`rst_n` is asserted asynchronously and released through two flip-flops. Reset puts the array in retention, so the macro starts in RET.

## Corners

| Corner | Process | vdd (V) | Temperature (C) |
|---|---|---|---|
| tt | typical | 1.1 | 27 |
| ss_cold | slow | 1.0 | 0 |
| ff_hot | fast | 1.2 | 70 |
| sf_cold | fast NMOS, slow PMOS | 1.2 | 0 |
| fs_hot | slow NMOS, fast PMOS | 1.0 | 70 |

`vret` is 0.7 V at every corner. Access time and write margin are taken at vdd = 1.0 V at every corner.

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot | sf_cold | fs_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Read access, `clk` 50% to last `q` within 10% | 1.0 V, 20 fF and one gate on each `q` | 8.88 | 11.79 | 7.33 | 8.91 | 10.65 | ns | extracted tile |
| Bitline split when `sae` rises | 1.0 V | 568.5 | 544.9 | 598.2 | 749.1 | 430.0 | mV | extracted tile |
| Hold SNM, mean (sigma) | `vret` = 0.7 V | 222.9 (3.7) | 202.6 (3.8) | 244.0 (3.7) | 155.3 (3.7) | 291.6 (3.1) | mV | schematic cell |
| Write margin, mean (sigma) | 1.0 V | 333.2 (12.8) | 245.0 (13.8) | 434.1 (13.4) | 425.4 (13.6) | 204.6 (14.8) | mV | extracted tile |
| Half-select droop, largest of 200 seeds | corner supply | | | | 18.0 | | mV | schematic row |
| Checkerboard errors | corner supply | 0 | 0 | 0 | 0 | 0 | bits of 288 | extracted tile |
| Extra `q` transitions in the access run and the checkerboard | | 0 | 0 | 0 | 0 | 0 | | extracted tile |
| Supply current, reads and writes alternating at 10 MHz | 1.1 V | 17.2 | | | | | uA | extracted tile |
| Array retention current, into `vdda` through both switches | `vret` = 0.7 V | | | 0.001 | | | uA | extracted tile |
| Wake-up, `pd` falling to first correct `q` | 25 MHz, `settle` = 0 | | 171.5 | | | | ns | extracted tile |
| Sense-amplifier offset, mean (sigma) of 100 seeds | | -0.21 (7.67) | | | | | mV | extracted tile |

Half-select droop is printed at its worst corner only (sf_cold, seed 121; 7.0 mV at the least). The supply current rose from 14.0 uA in the first landing to 17.2 uA, with the wire loads of the drawn pitch and the dummy read row on `rrwl`.

The supply current corresponds to about 1.9 pJ for each cycle of the 10 MHz run. After the control changes for 0.9 V (commit f3f33ba) the supply bench read 17.45 uA at tt (`signoff sim signoff/sacram.toml supply --corner tt`), against 17.2 uA in the last CI run. The supply bench was not rerun on the commit before the change, so how much of the difference the change makes is not known. The table keeps the CI figure until CI runs again.

The checkerboard also runs at 0.9 V, ss_cold, as a stretch goal. It read 61 of 288 bits wrong there in the last CI run (40 in the first landing, with the schematic tile). Two changes in the control fixed it: the write delay line now ends its clear two stages after the flip-flop drops, and `ready` reaches the accept decode through a low-threshold buffer. With them the checkerboard read 0 of 288 bits wrong at 0.9 V, ss_cold (`signoff sim signoff/sacram.toml pattern --corner ss_cold --at vdd=0.9`, commit f3f33ba, extracted tile), with no extra `q` transitions. No other bench has run at 0.9 V, so 0.9 V is still not a supported supply.

During a read each `q` moves only once the addressed sense amplifier has decided, and a bit whose old and new values agree does not move. The `q_transitions` rows count every other transition in the access run and the checkerboard.

## Curves

![Reads of words 0, 4, 8, 12 and 0 at tt, 1.0 V](plots/access.png)

The access bench at tt and 1.0 V in the CI run, with the extracted tile. Words 0, 4, 8 and 12 hold 0101, 1010, 0011 and 1100 and are read in that order and then word 0 again, so every `q` rises and falls.

![Butterfly of one cell at 0.7 V, sf_cold](plots/butterfly.png)

The hold butterfly of one cell at `vret` = 0.7 V and sf_cold, nominal devices, from the hold_snm bench. Each curve is one storage inverter swept with the other node forced, both from the same cell instance.

Both pictures are drawn by `scripts/plots.py` from the run folders that signoff leaves under build/signoff.

![The drawn tile](plots/tile.png)

The drawn tile, 12.8 by 47.8 um: eight cells on a 6.4 by 6.5 um pitch above column 0's precharge and sense amplifier, which fit the column's width. The amplifier is drawn as two mirror images about the column's centre, with its input pair as a cross-quad of two ABBA islands and dummies at the ends. The picture is drawn by `scripts/plot_tile.py` from the GDS that `make layout` writes.
