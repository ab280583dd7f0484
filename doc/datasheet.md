# sacram datasheet

sacram is a 64-word by 4-bit single-port SRAM macro for the always-on domain of a SKY130 microcontroller. It runs from a 1.0 to 1.2 V periphery supply, keeps its data at 0.7 V in retention, and wakes up by itself within a few clock cycles. Every figure below comes from ngspice runs of the transistor netlists with junction areas, except where a row names the model. From commit 2c3d661 on, the sequencer's kit cells are simulated as Magic extracts each from the kit's layout, with junction areas and the cell's wiring capacitance, and its routed nets carry their wire capacitance from the flow's SPEF. A figure from an earlier commit that rests on the sequencer took its cells from the kit's plain netlists, without junction areas or layout capacitance, and its routed nets without wire loads, and says so. The tile of rows 0 to 3 and columns 0 and 1, with column 0's precharge and sense amplifier, is drawn (below) and simulated as its capacitance-only extraction in every bench that holds it: the access time, the read margin, the write margin, the sense offset and every whole-macro run. The rest of the array and the periphery are schematics with wire loads estimated from the drawn cell pitch (6.4 by 6.5 um) and the tile's extracted 0.20 to 0.33 fF per um. The hold SNM and half-select rows simulate cells outside the tile, on their schematics.

Each figure names its run and netlist. Two sets of runs stand behind them:

- CI: the CI run on a clean clone of commit 1b38df4 (`signoff run signoff/sacram.toml -j 5`, 0.2 ns time step in the access deck), whose design equals this revision's. Sample statistics are over the 200 fixed seeds (100 for the sense amplifier) that the locked rows ask for.
- Characterization: `make characterize`, which runs the benches of `benches/characterize.toml` one corner at a time through `signoff sim benches/characterize.toml BENCH --corner CORNER`. Each row names the commit of its run. Except for the `pd` searches and the retention figures by block, these commits precede the two control changes that made the checkerboard work at 0.9 V (a low-threshold buffer on `ready` ahead of the accept decode, and a faster return of the write delay line) and the switched periphery with its regular-threshold `q` latches, so the energy, cycle-time and control setup and hold runs have not been rerun on this revision. The `cen` and `wen` setup times pass through the changed decode and may differ slightly, and the energy and cycle figures will have moved with the `q` latches. The CI figures below are this revision's. No row of the specification uses these benches, so CI does not run them and they gate nothing.

## Operation

A read or write is presented on the pins and sampled by the rising edge of `clk`. With `cen` low and `wen` high the word at `a[5:0]` appears on `q[3:0]` within the access time and stays there until the next read. With `cen` and `wen` low, `d[3:0]` is written. An edge is accepted only if `ready` was 1 before it. Each access times itself: the replica column fires the sense amplifiers, and each `q` latch is set or reset by the rail of the addressed amplifier once it has decided, and the write ends after a delay line of seven long-channel inverters. No access depends on the clock's low phase, and every access finishes well inside the 40 ns period of the fastest allowed clock (25 MHz).

Setting `pd` asks for retention. The sequencer takes `pd` through one flip-flop of its own, so the access sampled with `pd` = 1 and the one after it both complete, `ready` falls after the second, and one cycle later the header moves the array supply from `vdd` to `vret` while a second switch cuts the periphery's supply `vddp`. In retention every wordline and column select is held low, the precharges are off, and the periphery's rail is pulled to 0 V. The `q` latches and drivers stay on `vdd` with their set and reset inputs held low, so `q` keeps the last word read through retention and the wake-up, until the first read after it.

When `pd` returns to 0, the sequencer closes both switches and turns the precharges on at once (WAKE). For `settle`+1 cycles the periphery is held in its idle state while its rail and the bitlines settle: no read or write can start, and the wordlines, column selects and `q` latch inputs stay clamped low. The sequencer then releases the periphery and raises `ready`. `ready` comes from a flip-flop whose input includes the registered precharge enable, so the first accepted access always follows at least one full cycle of precharge. With `settle` = 0 and `pd` falling just after an edge, the fourth edge after it is the first that accepts an access.

| State | Array supply | Periphery supply | Precharge | Periphery held | ready | Next |
|---|---|---|---|---|---|---|
| RET | vret | off, 0 V | off | yes | 0 | WAKE when `pd` = 0 was sampled |
| WAKE | vdd | vdd | on | yes | 0 | ACTIVE after `settle`+1 cycles, RET if `pd` = 1 was sampled |
| ACTIVE | vdd | vdd | on | no | 1 | DOWN when `pd` = 1 was sampled |
| DOWN | vdd | vdd | on | no | 0 | RET |

The clock is not gated. The control's clock buffer sits on the switched rail, so while the periphery is off the clock only drives the gates of an unpowered inverter, and no edge can start an access. The sequencer stays on `vdd`, and every state code outside the table leads to RET.

`rst_n` is asserted asynchronously and released through two flip-flops. Reset puts the array in retention at once, so the macro starts in RET, and an access still running when `rst_n` falls is cut short (a write may then leave its word undefined).

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | clock; inputs are sampled on the rising edge |
| cen | in | chip enable, active low |
| wen | in | write enable, active low; a read when high |
| a[5:0] | in | word address: `a[5:2]` row, `a[1:0]` column select |
| d[3:0] | in | write data |
| q[3:0] | out | read data, held from one read to the next |
| pd | in | power-down request, sampled on the rising edge; 1 puts the array in retention |
| settle[1:0] | in | static; the sequencer waits `settle`+1 cycles after the header closes; at 1.0 V `settle` 1 to 3 fail at ss_cold and 2 at sf_cold (Operating conditions) |
| rst_n | in | reset, active low, asserted asynchronously and released through two flip-flops; puts the array in retention |
| ready | out | 1 while accesses are accepted |
| vdd | supply | periphery, and the array when active |
| vret | supply | array in retention |
| vss | ground | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| `vdd` | 1.0 | 1.1 | 1.2 | V |
| `vret` | | 0.7 | | V |
| Temperature | 0 | 27 | 70 | C |
| `clk` frequency | | | 25 | MHz |
| Load on each `q` | | | 20 fF and one gate | |

Every bench drives the inputs through 1 kOhm with 150 ps edges, except the checkerboard and the address walk, which take 1 ns edges, and the whole-macro benches load each `q` with 20 fF and one sky130_fd_sc_hd inv_1. The five corners are listed below. The checkerboard also runs at 0.9 V, ss_cold, as a stretch goal, and fails there (see Characteristics).

The sequencer sets the floor at the cold slow corners, and there it misses the specification's 1.0 V. Its kit flip-flops pull up through high-threshold pfets near their threshold, and with the junction and wiring capacitance of the extracted cells a flip-flop's output settles about 20 ns after the edge at 1.0 V and 0 C. At 1.0 V and 0 C the sequencer steps off its table in every `settle` code. In the `seq_wake` run (routed netlist with its kit cells extracted, `pd` held low after a wake-up, outputs read 5 ns before each edge at half the supply):

- ss_cold: `settle` = 0 reaches ACTIVE on the table's edge and holds it, but on entering retention DOWN lasts one edge too long. `settle` = 1 reaches ACTIVE one edge late. With `settle` = 2 and 3 the sequencer reaches ACTIVE two edges late and leaves it again while `pd` stays low: with 3 it holds ACTIVE for three edges and then alternates between ACTIVE and WAKE on every edge, so `ready` and `run` toggle every cycle; with 2 it drops to RET for one edge, which opens the header and the periphery's switch, passes through DOWN, and then alternates in the same way. Use `settle` = 0 there; with it the wake-up bench meets its 200 ns (Timing).
- sf_cold: the `pd` register never takes `pd` = 1, so the macro stays active. With `settle` = 2 the sequencer stays in WAKE and never raises `ready`; the other codes reach ACTIVE one edge late.

These are failures, listed in `signoff/pending`. The runs were `signoff sim signoff/sacram.toml seq_wake --corner ss_cold` and `--corner sf_cold` at commit 06829e4, whose circuits and benches are those of the CI run of commit 1b38df4; they read 27 and 25 of 98 edges wrong, and the CI run of commit 42f0da8 read the same edges.

The lowest supply at which the routed sequencer in transistors got every one of its 254 checked edges right is:

| Corner | Lowest working `vdd` | Fails at |
|---|---|---|
| tt | 0.95 V | 0.9 V (12 edges wrong) |
| ss_cold | 1.05 V | 1.025 V (42 edges wrong), 1.0 V (91 wrong) |
| ff_hot | 0.9 V or lower | |
| sf_cold | 1.075 V | 1.05 V (10 edges wrong), 1.0 V (132 wrong) |
| fs_hot | 0.9 V or lower | |

The figures at 1.0, 0.95 and 0.9 V are from the CI run; those at 1.025 to 1.1 V at the two cold corners are from `signoff sim signoff/sacram.toml seq_spice --corner CORNER --at vdd=V` on the netlists of commit 2c3d661, whose sequencer is this revision's. No run went below 0.9 V.

## Timing

| Parameter | Pin | ss_cold | ff_hot | sf_cold | fs_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| Setup | `a[5:2]` | 0.45 | 0.02 | 0.02 | 0.34 | ns | schematic |
| Hold | `a[5:2]` | 0.33 | 0.11 | 0.09 | 0.37 | ns | schematic |
| Setup | `d[3:0]` | 0.45 | 0.02 | 0.02 | 0.34 | ns | schematic |
| Hold | `d[3:0]` | 0.33 | 0.11 | 0.09 | 0.35 | ns | schematic |
| Setup | `cen` | 1.14 | 0.34 | 0.45 | 0.86 | ns | schematic |
| Hold | `cen` | -0.02 | -0.02 | -0.06 | -0.07 | ns | schematic |
| Setup | `wen` | 2.15 | 0.48 | 0.55 | 1.96 | ns | schematic |
| Hold | `wen` | -0.21 | -0.09 | -0.19 | -0.16 | ns | schematic |
| Setup | `pd` | 17.85 | 0.30 | | | ns | routed sequencer, extracted kit cells |
| Hold | `pd` | -0.55 | -0.04 | | | ns | routed sequencer, extracted kit cells |

The `a`, `d`, `cen` and `wen` figures are from `signoff sim benches/characterize.toml setup_hold --corner CORNER`, at commit 1daeb16 for ss_cold and ff_hot, 0403c76 for sf_cold and 745f3fd for fs_hot (the deck is the same in all three). The `pd` figures are from `signoff sim benches/characterize.toml setup_hold_pd --corner CORNER` at commits 2c3d661 (ss_cold) and bea287f (ff_hot), whose sequencer is this revision's: the routed netlist with each kit cell extracted from its layout and each routed net loaded from the SPEF. tt was not run for either deck, and `pd` was run at ss_cold and ff_hot only.

The `a` and `d` figures predate the input buffers that keep these pins off the switched periphery's diffusions (doc/periphery.md). In the control alone at ss 1.0 V 0 C the buffers delay the pin's edge at the master latch by 0.55 ns rising and 0.67 ns falling, so their setup is about 0.6 ns longer and their hold about 0.6 ns shorter than the table gives. The searches have not been rerun.

| Parameter | Value | Unit | Corner | Run | Netlist |
|---|---|---|---|---|---|
| Read access, `clk` 50% to last `q` within 10%, words 0, 4, 8 and 12 | 13.40 | ns | ss_cold, 1.0 V (7.47 at ff_hot) | CI, access | extracted tile |
| Minimum cycle time, back-to-back reads and writes | 25 | ns | ss_cold, 1.0 V | `signoff sim benches/characterize.toml cycle_N --corner ss_cold` for N = 30, 25, 22 and 19 at commit 1daeb16 and N = 23 at commit 0403c76 | extracted tile |
| Wake-up, `pd` falling to the first correct `q` | 173.1 | ns | ss_cold, 25 MHz, `settle` = 0 | CI, wakeup | extracted tile, routed sequencer with extracted cells |

The access run reads words 0, 4, 8 and 12, that is rows 0 to 3 with column select 0, so the far rows and column selects 1 to 3 are not in the access figure. The clock period must still be 40 ns or more, as the specification allows at most 25 MHz. The minimum cycle time is the margin on it at the slowest corner.

Setup is the latest change of an input before the rising edge of `clk` at which the macro still takes the new level. Hold is the earliest change back after the edge that leaves the sampled level undisturbed, and a negative hold means that the input may already change before the edge. Both are measured between the 50% points of the 150 ps source ramps of the input and of `clk`. The level counts as taken when the register output that it drives crosses 50% no more than 10% later than with the input settled at the passing end of the search, and then stays within 20% of its new rail to the end of the run. For `cen` and `wen` the outputs are the read and write flip-flops of the control (`rd_go`, `wr_go`). Where the sampled level starts no access (`cen` = 1), the case passes when neither flip-flop output rises above 20% of `vdd`. For `pd` the level is taken by the sequencer's `pd` flip-flop, and its outputs answer one edge later: `ready` must fall after the next edge when `pd` = 1 is sampled in ACTIVE, and `arr_on` must rise after the next edge when `pd` = 0 is sampled in RET. A `pd` taken one edge late moves them only after the edge after that, outside the 70 ns that the search judges.

Each case is a fixed bisection. The two ends are run first and must pass and fail, and nine steps follow. The ends are 3 ns before and 1 ns after the edge for the control (7.8 ps resolution) and 18 ns before and 1 ns after it for `pd` (37 ps). `sacram_tools/setup_hold.py` replays every search from the run's log and prints the worst case of each pin, which is the figure in the table. The four row-address registers (`a[5:2]`) are identical and take one case each (setup and hold, each with 1 and with 0 sampled), and so do the four data registers, so all eight cases share each run. The column-select registers (`a[1:0]`) are the same circuit and were not searched. `cen` and `wen` share the request gates, so their eight cases run one after another, each with the other pin held at the level that makes the case an access or a deselect.

The `a`, `d`, `cen` and `wen` searches run on the control with its loads (`benches/setup_hold.sp`): the control, the row decoder, four write drivers, sixteen sense amplifiers on held bitlines, the replica stand-in and the wordline, column and bitline loads of the periphery bench. This measures the same registers as the whole macro, whose remaining parts hang off the register outputs and do not reach back to the inputs. The `pd` searches (`benches/setup_hold_pd.sp`) run four copies of the routed sequencer, its kit cells extracted, each with 10 fF on its outputs. The control deck is schematic. Both decks are written by `scripts/gen_setup_hold.py`.

Hold is longest at fs_hot and ss_cold, the two corners with slow NMOS at 1.0 V, and not at ff_hot. The master latch of each register closes only when the clock buffer's first stage has pulled `ck_n` low through its NMOS device, so the hold follows that delay. The setup of `wen` is the longest of all (2.15 ns at ss_cold), because `wen` passes an inverter, a NAND gate with `ready` and a NOR gate with `cen` before the write flip-flop. Every bench of the project moves the inputs at the falling edge of `clk`, half a period ahead, which meets each of these figures with a wide margin.

The sequencer is built of sky130_fd_sc_hd cells, whose Liberty goes no lower than 1.28 V, and at ss_cold and 1.0 V they are slow. In the `pd` run at ss_cold, into 10 fF, `ready` fell 28.5 ns after the clock edge that follows the sampling edge, and `arr_on` rose 18.4 ns after it. `pd` = 1 in ACTIVE must be set up 17.85 ns ahead, and `pd` = 0 in RET 12.17 ns ahead. The hold case with `pd` = 0 still took the new level when `pd` returned 1 ns before the edge, the far end of the search, so the replay script exits with an error on that run and its hold is below -1 ns; the case with `pd` = 1 gave -0.55 ns, the figure in the table. At ff_hot the same searches gave at most 0.30 ns of setup and -0.04 ns of hold. A `pd` that moves at the falling edge, 20 ns ahead at 25 MHz, meets the setup at ss_cold with only 2.15 ns to spare, and one that moves 1 ns after the rising edge, as in the wake-up bench, with 21 ns. On the kit's plain cell netlists (commit ab65e02) the sequencer's outputs at 1.0 V sf_cold crossed 50% up to 16.5 ns after the clock edge, and with `rst_n` falling at the falling clock edge `ready` still stood at half supply 19 ns later. `rst_n` should therefore be asserted just after a rising edge, as a reset synchronizer clocked by `clk` does, and the bench drives it so.

The minimum cycle time comes from whole-macro runs of one short stimulus at decreasing periods, all at ss_cold and 1.0 V, which is the slowest corner for access. After a wake-up at 25 MHz, each run writes two words, reads them back to back, overwrites one and reads it in the next cycle, writes two words back to back, and reads three words in a row (six checked reads). The runs at 30 and 25 ns read all 24 bits right. At 23, 22 and 19 ns each read five bits wrong and showed five extra `q` transitions, all in the two reads that follow a read of another word (word 21 after word 0, and word 42 after word 21). The read of word 0 in the cycle after its write was right in every run. Back-to-back reads therefore set the cycle time, and we give 25 ns. Periods between 23 and 25 ns were not run, and we did not trace which internal node is late.

## Power

| Parameter | Condition | Value | Unit | Run | Netlist |
|---|---|---|---|---|---|
| Read energy, above an idle cycle | tt, 1.1 V, 25 MHz, all four `q` change | 2.00 | pJ | `energy` bench, tt, commit 356e096 | extracted tile |
| Write energy, above an idle cycle | tt, 1.1 V, 25 MHz, all four bits change | 1.40 | pJ | `energy` bench, tt, commit 356e096 | extracted tile |
| Idle cycle, `cen` high, clock running | tt, 1.1 V, 25 MHz | 0.222 | pJ | `energy` bench, tt, commit 356e096 | extracted tile |
| Read cycle, in all | tt, 1.1 V, 25 MHz | 2.23 | pJ | `energy` bench, tt, commit 356e096 | extracted tile |
| Write cycle, in all | tt, 1.1 V, 25 MHz | 1.62 | pJ | `energy` bench, tt, commit 356e096 | extracted tile |
| Active supply current, reads and writes alternating | tt, 1.1 V, 10 MHz | 18.68 | uA | CI, supply, tt | extracted tile |
| Array retention current, into `vdda` through both switches | ff_hot, `vret` = 0.7 V | 0.003 | uA | CI, retention, ff_hot | extracted tile |
| Whole macro in retention, from `vdd`, `vret` and the pins, worst bus state, clock running | ff_hot, 25 MHz | 3.77 | uA | CI, retention, ff_hot | extracted tile, extracted sequencer cells |
| Whole macro in retention, from `vdd`, `vret` and the pins, worst bus state, clock stopped | ff_hot | 0.172 | uA | CI, retention, ff_hot | extracted tile, extracted sequencer cells |
| Whole macro in retention, from `vdd`, `vret` and the pins, worst bus state, clock running | tt, 25 MHz | 3.26 | uA | `signoff sim signoff/sacram.toml retention --corner tt` at commit bea287f | extracted tile, extracted sequencer cells |
| Whole macro in retention, from `vdd`, `vret` and the pins, worst bus state, clock stopped | tt | 0.0020, its halves 0.3 nA apart, inside the 1 nA that the checker does not resolve | uA | as above | extracted tile, extracted sequencer cells |
| Peak current into the periphery as its switch closes | corner supply | 0.46 (ss_cold) to 2.60 (ff_hot) | mA | CI, wakeup (0.73 fs_hot, 1.38 sf_cold, 1.51 tt) | extracted tile |

The energy run (`signoff sim benches/characterize.toml energy --corner tt`, deck `benches/energy.sp`) holds the macro and the output loads of the access bench. After a wake-up and two writes that set words 0 and 21, it runs eight idle cycles, eight writes and eight reads at 25 MHz. Every write inverts all four bits of its word, and the reads alternate between the two words, which hold complementary data, so all four `q` change on every read. `sacram_tools/energy.py` integrates the current of the `vdd` source over the whole cycles of each window, by the trapezoid rule on the simulated points, and multiplies by `vdd`. The read and write energies are the cycle energies less that of an idle cycle, which holds the clock buffers and the leakage. They include the charge of the 20 fF on each `q`, but not the load gates, which run from a bench supply of their own. The run read all 36 checked bits right.

By these figures, reads in every cycle at 25 MHz draw 50.6 uA and writes in every cycle 36.9 uA, at tt and 1.1 V (computed, not simulated). Reads and writes alternating at 10 MHz would take (2.00 + 1.40)/2 + 0.22 = 1.92 pJ a cycle, within 2% of the 1.90 pJ that the supply current of the CI run of commit 6183a9a gives (17.2 uA at 1.1 V over 100 ns, before the control changes), although that run writes and reads other data.

The array figure counts the current into `vdda` alone, as the specification's row does. The whole-macro figures add everything that the always-on domain pays in retention, including what the pin sources deliver, because a pin's current can reach the periphery without passing `vdd`. The retention bench (`benches/retention.sp`) enters retention from a checkerboard and holds the bus pins (`cen`, `wen`, `a`, `d`) in three states in turn: all low, all high, and alternate pins high (`cen`, `a5`, `a3`, `a1`, `d3`, `d1`). In each state it averages the current of the `vdd`, `vret` and pin sources over 30 whole cycles of the 25 MHz clock, then holds the clock low and averages over 840 ns. The first state's windows start 42 cycles after `pd`, and each later state's 4 cycles after the bus has moved. The bench prints each state's figures, the highest level of `vddp` and the cells flipped at the end of the state, and the whole-macro figure is the worst state's. Finally it wakes the macro and checks all 256 cells. A pin source that takes current back sits at 0 V and counts as zero. The clock source's average over whole cycles is near zero, since the charge that it puts on the clock buffer returns to it, so the clock pin's own switching charge is not counted.

| Bus state | ff_hot, clock running | ff_hot, clock stopped | ff_hot, from the pins | tt, clock running | tt, clock stopped | Unit |
|---|---|---|---|---|---|---|
| All low | 3.7742 | 0.17227 | 0.0043 | 3.2578 | 0.0020 | uA |
| All high | 3.7741 | 0.17229 | 0.0043 | 3.2576 | 0.0020 | uA |
| Alternate | 3.7741 | 0.17230 | 0.0043 | 3.2574 | 0.0020 | uA |

The ff_hot columns are from the CI run and the tt columns from `signoff sim signoff/sacram.toml retention --corner tt` at commit bea287f, both with the sequencer's kit cells extracted and the periphery switch of three 100 um fingers at 0.17 um. With the earlier switch of two fingers at 0.15 um the stopped-clock current at ff_hot was 0.876 uA (commit 2066faf), 0.72 uA of it the off switch's own leakage; at 0.17 um the switch leaks about 40 times less a micron, and its third finger keeps the on-resistance at ss_cold and 1.0 V a little below the old pair's (146 against 159 ohm, from operating points of the single devices). With the clock stopped, the whole macro draws 0.172 uA at ff_hot, against the project's stretch row of 0.5 uA. With the clock running, it draws 3.77 uA, within the project's 5 uA row, and the sequencer's clocked cells draw almost all of it (below).

In every state and at both corners `vddp` settled to at most 1.05 mV with the clock stopped (in the last 300 ns of each window) and rose to at most 9.1 mV at the clock edges, and no cell flipped. The pins' share is 0.0043 uA at both corners. Before the address and data pins were buffered, ten of them high drew 161.7 uA into `vddp` at ff 1.2 V 70 C in a deck of the control with its switch (doc/periphery.md).

The always-on blocks were also run alone in their retention state, each on a supply source of its own (`signoff sim benches/characterize.toml standby_blocks --corner CORNER` on the netlists of commit 2c3d661, with the sequencer's kit cells extracted, deck `benches/standby_blocks.sp`).

| Block | ff_hot, clock running | ff_hot, clock stopped | tt, clock running | tt, clock stopped | Unit |
|---|---|---|---|---|---|
| Sequencer (routed netlist, in RET) | 3.593 | 0.0009 | 3.254 | 0.0003 | uA |
| Periphery switch, off, and its `hold` driver | 0.028 | 0.028 | 0.0001 | 0.0001 | uA |
| `q` latches and drivers (periphery at 0 V) | 0.118 | 0.118 | 0.0008 | 0.0008 | uA |
| Header drive, both switches | 0.022 | 0.022 | 0.0002 | 0.0002 | uA |
| Array, into `vdda` (retention bench) | 0.002 | | 0.0006 | | uA |

With the clock running, the sequencer's clocked flip-flops draw most of the current, and the junction and wiring capacitance of its extracted cells more than doubles it: the same runs on the kit's plain netlists gave 1.404 uA at ff_hot and 1.204 uA at tt (commit ab65e02). The figures with the clock stopped do not depend on it. At tt the stopped-clock windows read 0.0020 uA, with halves 0.3 nA apart. A difference below 1 nA is not resolved by the checker, so the figure is good to about 1 nA. Before the checker moved the window's ends onto simulated points, the same windows stopped the run (doc/failures.md).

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

Every figure in this table is from the CI run.

| Parameter | Condition | tt | ss_cold | ff_hot | sf_cold | fs_hot | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Read access, `clk` 50% to last `q` within 10%, words 0, 4, 8 and 12 | 1.0 V, 20 fF and one gate on each `q` | 9.37 | 13.40 | 7.47 | 11.01 | 10.98 | ns | extracted tile |
| Bitline split when `sae` rises | 1.0 V | 569.3 | 541.1 | 598.8 | 753.9 | 429.1 | mV | extracted tile |
| Hold SNM, mean (sigma) | `vret` = 0.7 V | 222.6 (3.7) | 202.6 (3.7) | 243.3 (3.6) | 155.3 (3.7) | 291.2 (3.1) | mV | schematic cell |
| Write margin, mean (sigma) | 1.0 V | 332.5 (12.7) | 244.2 (13.7) | 433.1 (13.3) | 424.4 (13.5) | 204.9 (14.6) | mV | extracted tile |
| Half-select droop, largest of 200 seeds | corner supply | | | | 18.0 | | mV | schematic row |
| Checkerboard errors | corner supply | 0 | 0 | 0 | 0 | 0 | bits of 288 | extracted tile |
| Extra `q` transitions in the access run and the checkerboard | | 0 | 0 | 0 | 0 | 0 | | extracted tile |
| Supply current, reads and writes alternating at 10 MHz | 1.1 V | 18.68 | | | | | uA | extracted tile |
| Array retention current, into `vdda` through both switches | `vret` = 0.7 V | | | 0.003 | | | uA | extracted tile |
| Whole macro in retention, clock running at 25 MHz, worst bus state | `vret` = 0.7 V | | | 3.77 | | | uA | extracted tile, extracted sequencer cells |
| Wake-up, `pd` falling to first correct `q` | 25 MHz, `settle` = 0 | 166.0 | 173.1 | 163.8 | 164.5 | 170.5 | ns | extracted tile, extracted sequencer cells |
| Reads accepted after a wake-up that returned a wrong word | 25 MHz, 7 accepted reads | 0 | 0 | 0 | 0 | 0 | | extracted tile, extracted sequencer cells |
| Sense-amplifier offset, mean (sigma) of 100 seeds | | -0.19 (7.67) | | | | | mV | extracted tile |
| Model access time against the transistors | 1.0 V | 4.93 | 4.45 | 5.06 | 5.92 | 5.07 | % | model against the access deck, extracted tile |

Half-select droop is printed at its worst corner only (sf_cold, seed 121; 7.0 mV at the least). The supply current rose from 14.0 uA in the first landing to 17.2 uA, with the wire loads of the drawn pitch and the dummy read row on `rrwl`. The model's error rose from 2.6 to 3.2% in the previous landing to 4.6 to 5.8% with the slower `q` latches, and reads 4.5 to 5.9% in this run.

The supply current rose from 17.2 uA in the CI run of commit 6183a9a to 17.45 uA in that of commit 4fa4db2, with the control changes for 0.9 V, to 18.28 uA in that of commit 49b89bc, with the periphery switch, the hold clamps and the wider `q` pull-ups, and from 17.80 uA in that of commit 5cafc7a to 18.68 uA in this one, with the sequencer's new next-state logic and its extracted cells.

The checkerboard also runs at 0.9 V, ss_cold, as a stretch goal. It read 61 of 288 bits wrong there in the previous CI run (commit 6183a9a), because writes were lost. Two changes in the control fixed it: the write delay line now ends its clear two stages after the flip-flop drops, and `ready` reaches the accept decode through a low-threshold buffer. With them the CI run of commit 4fa4db2 read 0 of 288 bits wrong at 0.9 V, ss_cold. With the routed sequencer the checkerboard needs 16 cycles from reset to its first write there. The CI run of commit 5cafc7a, on the kit's plain cell netlists, read 0 of 288 wrong there; this run, with the sequencer's cells extracted, read 144 of 288 wrong, and `q` stopped changing 314 ns into the run, since the sequencer misses its edges at 0.9 V ss_cold (Operating conditions). 0.9 V is not a supported supply.

The sense amplifier's offset is taken on the extracted tile. Its sigma over the 100 seeds at tt is 7.67 mV, under the 10 mV stretch row, against 8.1 mV on the schematic in the first landing. With no mismatch the drawn common-centroid pair, a cross-quad of two ABBA islands in an amplifier drawn as two mirror images, gives -0.07 mV at tt, where the first drawing gave 44.5 mV.

During a read each `q` moves only once the addressed sense amplifier has decided, and a bit whose old and new values agree does not move. The `q_transitions` rows count every other transition in the access run and the checkerboard.

## Curves

![Reads of words 0, 4, 8, 12 and 0 at tt, 1.0 V](plots/access.png)

The access bench at tt and 1.0 V in the CI run, with the extracted tile. Words 0, 4, 8 and 12 hold 0101, 1010, 0011 and 1100 and are read in that order and then word 0 again, so every `q` rises and falls.

![Write margin of 200 seeds at fs_hot, 1.0 V](plots/write_margin.png)

The write margin of the 200 seeds at fs_hot and 1.0 V in the CI run, with the extracted tile. fs_hot is the corner that binds the write margin row. The mean is 204.6 mV and the sigma 14.8 mV, so the mean minus four sigma is 145.4 mV against the limit of 100 mV. The lowest seed read 161.9 mV.

![Bit-failure probability against supply, from the model's margins](plots/failure.png)

Bit-failure probability against supply, from the model's margins. This is the model (`make failure`) on the margin table that `make margins` wrote at commit b065d11: hold SNM of the schematic cell at sf_cold, write margin and read split of the extracted tile at fs_hot, and the extracted sense amplifier's offset at tt. One bit fails with a probability of 6.1e-7 and the array of 256 bits with 1.6e-4 at 0.75 V, and the array with 4.6e-12 at 0.80 V. Write margin sets that floor. Below 0.8 V the write and read margins are extended from the measured points (shaded). doc/model.md has the table and the equations.

![Butterfly of one cell at 0.7 V, sf_cold](plots/butterfly.png)

The hold butterfly of one cell at `vret` = 0.7 V and sf_cold, nominal devices, from the hold_snm bench in the CI run, on the schematic cell. Each curve is one storage inverter swept with the other node forced, both from the same cell instance.

The access, write-margin and butterfly pictures are drawn by `scripts/plots.py` from the run folders that signoff leaves under build/signoff.

![The drawn tile](plots/tile.png)

The drawn tile, 12.8 by 47.8 um: eight cells on a 6.4 by 6.5 um pitch above column 0's precharge and sense amplifier, which fit the column's width. The amplifier is drawn as two mirror images about the column's centre, with its input pair as a cross-quad of two ABBA islands and dummies at the ends. The picture is drawn by `scripts/plot_tile.py` from the GDS that `make layout` writes.
