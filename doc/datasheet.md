# sacram datasheet

sacram is a 64-word by 4-bit single-port SRAM macro for the always-on domain of a SKY130 microcontroller. It runs from a 1.0 to 1.2 V periphery supply, keeps its data at 0.7 V in retention, and wakes up by itself within a few clock cycles. Every figure below comes from ngspice runs of the transistor schematics with junction areas and estimated wire loads (0.15 fF per um at a 5 by 4 um cell pitch). Nothing is drawn yet, so no figure comes from an extracted layout.

The runs are named by their bench and corner. Unless a row says otherwise, they are the runs of the CI on a clean clone (`signoff run signoff/sacram.toml -j 6`, 0.2 ns time step in the access deck), and the sample statistics are over the 200 fixed seeds (100 for the sense amplifier) that the locked rows ask for.

## Operation

A read or write is presented on the pins and sampled by the rising edge of `clk`. With `cen` low and `wen` high the word at `a[5:0]` appears on `q[3:0]` within the access time and stays there until the next read. With `cen` and `wen` low, `d[3:0]` is written. An edge is accepted only if `ready` was 1 before it. Each access times itself: the read ends when the replica column has fired the sense amplifiers and their result is in the `q` latches, and the write ends after a delay line of seven long-channel inverters. No access depends on the clock's low phase, and every access finishes well inside the 40 ns period of the fastest allowed clock (25 MHz).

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

| Parameter | Condition | tt | ss_cold | ff_hot | sf_cold | fs_hot | Unit |
|---|---|---|---|---|---|---|---|
| Read access, `clk` 50% to last `q` within 10% | 1.0 V, 20 fF and one gate on each `q` | 8.58 | 11.41 | 7.07 | 8.03 | 10.61 | ns |
| Hold SNM, mean (sigma) | `vret` = 0.7 V | 222.9 (3.7) | 202.6 (3.8) | 244.0 (3.7) | 155.3 (3.7) | 291.6 (3.1) | mV |
| Write margin, mean (sigma) | 1.0 V | 339.0 (12.2) | 248.0 (12.5) | 439.3 (12.7) | 432.8 (13.7) | 206.5 (14.0) | mV |
| Half-select droop, largest of 200 seeds | corner supply | 14.2 | 14.8 | 16.1 | 17.7 | 9.3 | mV |
| Checkerboard errors | corner supply | 0 | 0 | 0 | 0 | 0 | bits of 288 |
| Supply current, reads and writes alternating at 10 MHz | 1.1 V | 14.0 | | | | | uA |
| Array retention current, into `vdda` through both switches | `vret` = 0.7 V | | | 0.001 | | | uA |
| `vdda` in retention | | | | 700.0 | | | mV |
| Wake-up, `pd` falling to first correct `q` | 25 MHz, `settle` = 0 | | 172.4 | | | | ns |
| Sense-amplifier offset sigma, 100 seeds | | 8.1 | | | | | mV |

The supply current corresponds to about 1.5 pJ for each cycle of the 10 MHz run. The access time at tt and 1.1 V is 6.39 ns (0.2 ns time step, `signoff sim` on a copy of the access deck at the corner's own supply).

The checkerboard also runs at 0.9 V, ss_cold, as a stretch goal. It read 40 of 288 bits wrong there in the first full run, so 0.9 V is not a supported supply.

During a read each `q` moves only once the addressed sense amplifier has decided, and a bit whose old and new values agree does not move. The `q_transitions` rows count every other transition in the access run and the checkerboard.

## Curves

![Reads of words 0, 4, 8, 12 and 0 at tt, 1.0 V](plots/access.png)

The access bench at tt and 1.0 V. Words 0, 4, 8 and 12 hold 0101, 1010, 0011 and 1100 and are read in that order and then word 0 again, so every `q` rises and falls.

![Butterfly of one cell at 0.7 V, sf_cold](plots/butterfly.png)

The hold butterfly of one cell at `vret` = 0.7 V and sf_cold, nominal devices, from the hold_snm bench. Each curve is one storage inverter swept with the other node forced, both from the same cell instance.

Both pictures are drawn by `scripts/plots.py` from the run folders that signoff leaves under build/signoff.
