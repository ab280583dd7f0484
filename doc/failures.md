# Design failures

## pfet_01v8_lvt below 0.35 um

The first precharge, sense amplifier and replica netlists used pfet_01v8_lvt at 0.15 um, and ngspice stopped with "could not find a valid modelname". The kit bins this device from 0.35 um. Every pfet_01v8_lvt is now 0.35 um or longer.

## Replica tripped late with three stacks

With three always-on stacks the replica inverter rose when a 16-cell column had already split by 370 mV (tt) to 510 mV (sf_cold) at 1.0 V. The replica swing to the trip point is several times the wanted split, and the load of the idle rows and of the inverter slows it further. Six stacks and a 4 um pull-up in the inverter bring the split at the trip to 133 to 281 mV over the five corners. The spread comes from the inverter's trip point, which follows the NMOS to PMOS skew.

## Systematic sense offset

The first sense amplifier showed -7.6 mV of offset at tt with no mismatch, and a sigma of 16.5 mV over 5 seeds. The systematic part came from the SR latch, whose NAND inputs load outn and outp differently depending on the stored state. Each output now drives one equal inverter ahead of the latch, and the nominal offset is 0.02 mV at tt, -3.1 mV at sf_cold (1.0 V) and -0.4 mV at fs_hot. The random part came mostly from the latch devices (1.0/0.3 nfet_01v8_lvt, 1.0/0.35 pfet_01v8_lvt). The input pair was doubled to 3.0/0.5 and the latch devices were made 2.0/0.5, which gave a sigma of 10.6 mV over 5 seeds at tt. That is still above the 10 mV stretch row, and 5 seeds are too few to tell.

## Plan figures that the models do not confirm

- Retention: two stacked minimum-length nfet_01v8_lvt leak tens of picoamperes at ff_hot and 0.7 V, not about 4 nA, so the write-device length is not set by retention.
- Hold SNM: the inverter trip point at sf_cold and 0.7 V is 168 mV with the chosen sizes and 290 mV with minimum devices, not near 0.1 V.

## Tie cell in the synthesized sequencer

The second reset synchronizer stage took a constant 1 on its D input, so synthesis needed a tie cell and the SPICE writer refused the netlist ("pin D is tied to the constant 1"). The first stage now samples `rst_n` itself. It is low whenever the stage is held in reset and high otherwise, so the behaviour is unchanged and the netlist carries no constant. The writer still fails on any constant, so a tie cell can never be left dangling.

## Reset test blind to power-up

The first testbench initialised `rst_n` to 0 in its declaration. Icarus saw no falling edge at time zero, the asynchronous reset never fired, and the outputs stayed unknown (three unknown outputs). The testbench now leaves `rst_n` unknown until 1 ns and then drives it low before the first clock edge, which is the case the reset test is meant to cover.

## Unsigned switch currents in the header bench

The first overlap figure used the sign of the switch device currents to find the current from `vdd` to `vret`. The kit's MOS models report a positive drain current in both directions once source and drain swap, so the figure read zero whatever the drivers did. The bench now takes the magnitude of each switch current and gets the direction from `v(vdda)` against `v(vret)`. With the break-before-make interlock removed from a copy of the header, the entry figure at tt rose from 0.0002 uA to 0.058 uA, so the measurement does see an overlap.

## Write pulse and sense window far too long

The first delay lines used inverters at L = 1.5 um (write) and 1.0 um (sense window). At 1.0 V sf_cold the write pulse came out at 21 ns with `cws` falling 13 ns after `wwl`, and the sense window held `pre_n` high 5 ns after `sae`. Stage delay grows roughly with the square of L, because both the drive and the next gate's capacitance scale with it. The lengths were cut to 0.9 um and 0.6 um. The write pulse is now 9.0 ns at 1.0 V sf_cold.

## Write pulse marginal at ff_hot

At L = 0.8 um the write pulse at ff_hot (1.2 V) was 3.05 ns, just above the 3 ns floor. Since the fast corner shortens the line more than it speeds up the slowest write, the line was set to L = 0.9 um, giving 3.7 ns at ff_hot.

## Clock to rwl over budget at ss_cold

At ss_cold clock to `rwl` was 5.4 ns against 5.0 ns for the clock, register and decoder lines of the budget. The read flip-flop's stacked output pull-up (reset NOR) took 0.73 ns and `pre_n` rose slowly into 120 fF. The stacked pull-up was widened to 4 um with a stronger master and slave pass gate, and the `pre_n` driver to 12 um. Clock to `rwl` is now 4.35 ns at ss_cold and 3.25 ns at 1.0 V sf_cold.

## q one read late in the whole macro

The first checkerboard run at tt read 264 of 288 bits wrong, and every read returned what the same column had read the time before. The sense window was three long-channel inverters long, about 2.0 ns at tt, while `sae` rose 1.0 ns after the window opened and the sense amplifier's SR latch moved `sa` another 1.0 ns later. The `q` latches closed 9 ps before `sa` moved, so they kept the previous value. The periphery bench had missed it because its `sa` came from sources. The window delay line now has seven stages (3.5 ns at tt), which leaves 0.8 ns between the `q` latch taking the new value and the window closing.

## q shows the column's previous value during a read

The `q` latches opened with the sense window, before the sense amplifiers of the addressed columns had resolved, so for about 2 ns each `q` followed the SR latch value that its column kept from the previous read of that column. The access plot at tt showed `q0` dipping for 2 ns on the first read. A completion detector on the amplifier's `outn` and `outp` was rejected, because both outputs dip together before the amplifier decides and such a detector fires early. The sense amplifier now exports two rails, `set` and `reset`, which are both low until it has decided. Each `q` is an SR latch set and reset by the addressed column's own rails through a NAND-NAND mux, so it moves only on a fired rail. The `q_transitions` rows count every transition beyond the one a changing bit needs.

## Core supply lost past the 99th port

With `set` and `reset` in place of `sa`, the core had 111 ports and `vdd` was the 109th. In the first access run at tt every `q` held its power-up value (10 of 20 bits wrong), and `sae_rep` never rose. ngspice had read that port as the parameter `vdd`, which every deck sets, so the precharge, sense amplifiers and replica sat on an unconnected net at 0 V. A resistor divider reproduced it: the supply as the 99th port of 101 works, as the 100th port of 102 it does not, and without a `.param vdd` both work. The core's supplies are now its first ports, and a test checks that no port named like a deck parameter lies past the 99th.

## Access time read long by the time step

The model's development runs showed the access deck's 2 ns time-step limit letting ngspice step 300 to 450 ps across the `q` edges, so the interpolated crossings read 8.96 ns at tt against 8.46 ns with a 0.1 ns limit. The access stimulus now limits the step to 0.2 ns, which gives 8.58 ns at about twice the CPU time.

## Tile layout: rule failures on the way to a clean drawing

The first drawings of the tile failed these checks, each fixed in `layout/sacram_tile.py`:

- A poly bridge joining the pull-down and read-drive gates left two concave corners 0.127 um apart (poly.1a). The bridge now starts 0.3 um inside the wide gate.
- The poly-pad li, drawn vertically, came within 0.16 um corner to corner of the wbl contact's li (li.3). The pad li is drawn horizontally.
- Taps running to the cell edge broke the 0.18 um n-well enclosure (diff/tap.10). They stop 0.2 um short of the edge.
- A separate lvtn box on each lvt island, with 0.4 um gaps, failed lvtn.2. One lvtn box covers each run of lvt islands.
- The wbl via pad came within 0.095 um of the wblb track (met1.2). The via moved 0.1 um left.
- Dummy gates on vss with only their source and drain shorted were kept by LVS, which drops a dummy only when its gate, source and drain share one net. The dummies now sit on their own diffusion with every terminal on vss.
- In the pitch-matched periphery the tap implants came out of the wrong kind (an n tap outside the n-well, floating wells in LVS). Each tap now takes the implant of its own kind.
- An li bar from a p tap started at the tap's centre and left a notch under 0.17 um. It starts at the tap's li edge.
- A tap's n implant split the p implants of its band below the 0.38 um psdm spacing. The tap moved 0.6 um left and joins the vdd spine in li.

## Sense periphery wider than its column

The first drawn periphery of column 0 was channel-routed under and beside the two columns, 16 um wide against a 6.4 um column pitch, and put about 11 fF of straps on each read bitline. Every column carries its own sense amplifier, so that drawing could not be stepped across the array. The precharge, input pair, latch and output devices are now stacked down column 0 within its width, and the tile is 12.8 by 52.65 um. The read bitlines fell from 16.4 fF to 9.5 fF (rbl0) and 7.9 fF (rblb0) in the tile.

## Systematic offset of the drawn sense amplifier

On the first drawn tile the sense-offset deck gave 44.5 mV of offset at tt with no mismatch, against 0.02 mV on the schematic. The set rail ran beside dn (1.9 fF), and dp and dn, outn and outp and the tail coupled unequally to their neighbours. The pitch-matched drawing brought it to -3.3 mV at tt, still unequal on the tail, the supplies and the output straps. The amplifier is now drawn as two mirror images about the column's centre line, with the input pair as a cross-quad of the two ABBA islands. A first mirrored version gave -5.4 mV because the rbl crossing ran beside dn's, and the output crossovers picked up the sae and vdd rails above and below them unequally. With the crossings reordered and vss shields above and below the output crossovers, the nominal offset is -0.07 mV at tt, +0.02 mV at ss_cold and +0.17 mV at fs_hot (`signoff sim signoff/sacram.toml sense_offset --samples 0`).

## Writes lost at 0.9 V, ss_cold

The checkerboard at 0.9 V, ss_cold (`signoff sim signoff/sacram.toml pattern --corner ss_cold --at vdd=0.9`, extracted tile) read 61 of 288 bits wrong at commit 3525f44, with 42 extra `q` transitions. We ran a copy of the bench that saved every cell, wordline, select, bitline and rail. The reads were sound: `sae` rose 14 ns after the edge, and every word whose cells held data was read right, with `q` settled about 4 ns before the window closed. The wrong words had never been written. 19 of the 72 writes raised no wordline (words 0, 3, 9, 12, 16, 19, 23, 27, 31, 36, 40, 43, 47, 51, 55, 59 and 63, and words 2 and 61 of the inverse), and the write of word 35 started 18.6 ns late. The cells of a lost word stayed near 0.37 V, where they had powered up, so its sense amplifiers fired late or not at all and `q` kept the previous read.

Two causes in the control were found and fixed in turn.

### Write clear held over the next edge

The write flip-flop is cleared by the end of the write delay line, and the clear lasted until the fall of `wr_go` had run back through all seven long-channel stages. At 0.9 V ss_cold each pass took about 17 ns. In the periphery bench the clear ended 38.0 ns after the edge, and in the macro it ran past the next edge, so the write sampled there was lost. The write after a lost one found the line idle again, which is why the misses alternated.

The sixth stage now has an n-device to `vss` gated by `wdl1`, and the seventh a p-device to `vdd` gated by `wdl2`. Each is off before its stage switches forward, so the forward pulse keeps its chain, and `wr_end` now falls two stages after `wr_go` instead of seven. The fourth tap, which holds `cws`, still returns through the chain, so `cws` still falls after the write precharge has started.

- Periphery bench at 0.9 V ss_cold, with the clear measured in a debug copy: the clear ended 29.2 ns after the edge. The write pulse grew from 14.7 to 16.6 ns because of the added gate load on the first two taps.
- Periphery bench at 1.2 V ff_hot: write pulse 3.97 ns, no second `wr_go` pulse once the clear ended, 0 of 320 errors.
- Checkerboard at 0.9 V ss_cold (commit 0b5900f): 4 of 288 bits wrong and no extra `q` transitions. Only word 0 was wrong.

### First access after wake-up missed

Word 0 is the first write after wake-up. The synthesized sequencer's flip-flops are library cells with standard-threshold p-devices, which barely conduct at 0.9 V ss_cold. `ready` crossed 50% 26.5 ns after its edge and took about 40 ns to rise, so it stood at 0.75 V at the first write's edge although it had crossed 50% 13.5 ns before. The accept decode is a NAND with two stacked minimum n-devices, and it pulled `wq_n` low 2.7 ns after that edge. The flip-flop's master took the request one phase late, and the write of word 0 was lost.

`ready` now reaches the decode through two inverters in the control. The first has a strong n-device and a weak p-device, so it switches well below mid-supply. It also takes the four decode gates off `ready`, which then crosses 50% 4.6 ns earlier. In a short debug deck (wake-up, four writes, four reads) at 0.9 V ss_cold, `wr_req` settled 4.6 ns before the first write's edge and all 16 bits read right.

- Checkerboard at 0.9 V ss_cold (commit f3f33ba): 0 of 288 bits wrong, no extra `q` transitions. The row is met.
- Checks of the same commit, each one `signoff sim signoff/sacram.toml BENCH --corner CORNER`: the checkerboard at tt read 0 of 288 wrong at 1.1 V and at 0.9 V, the access time at ss_cold is 11.79 ns with no extra transitions, the supply current at tt is 17.45 uA with 0 read errors (17.2 uA in the last CI run), the read margin at fs_hot is 429.9 mV, and the wake-up at ss_cold is 171.5 ns. The periphery bench read 0 of 320 errors at every corner at 1.0 V, at 1.1 V tt and at 1.2 V ff_hot.
- The accept decode's setup at 0.9 V ss_cold is 4.6 ns, which is thin. We did not widen its stacks.

The sequencer itself is still slow there. `pre_en` and `ready` rose on the same edge, where the state table has them a cycle apart, so the precharge had no cycle of its own before the first access. The checkerboard does not see this, but any further loss of supply or speed will, and only faster library cells for the sequencer, or the sequencer in the control's own devices, would remove it.

### Six-cycle wake-up too short at 0.9 V

To save simulation time the checkerboard was given the access bench's six-cycle wake-up. With both control fixes in place, the checkerboard at 0.9 V, ss_cold then read 8 of 288 bits wrong (`signoff sim signoff/sacram.toml pattern --corner ss_cold --at vdd=0.9`, commit 1fa117b), because the slow sequencer had not raised `ready` before the first writes. The checkerboard keeps the ten-cycle wake-up, and only the address walk, which runs at tt, uses six.

## Back-to-back reads fail below 25 ns at ss_cold

In the cycle-time runs at ss_cold and 1.0 V (`signoff sim benches/characterize.toml cycle_N --corner ss_cold`, commits 1daeb16 and 0403c76, before the 0.9 V control changes), periods of 23, 22 and 19 ns each read five bits wrong, all in reads that follow a read of another word. 25 and 30 ns read every bit right. The clock limit is 40 ns, so this is margin and not a failure of the specification. The late node was not traced, and nothing was changed.

## Read at 0.8 V, ss_cold outlasts the read-margin window

At 0.8 V, ss_cold the read-margin bench printed no split (`make margins`, commit b065d11): `sae` rose 35.8 ns after the edge, after the bench's rail window closes at 35 ns. The bitlines at `sae` were split the right way by 367 and 376 mV. 0.8 V is below the active supply range, so the failure model takes its read points at fs_hot, the corner with the smallest split, and this point is only written down.

## Always-on leakage of the q latches

With the periphery's supply cut in retention, a run of the control alone at ff_hot with `vddp` at 0 V and `hold` high still drew 2.42 uA from `vdd`. The `q` latches and drivers stay on `vdd`, and their pull-ups were pfet_01v8_lvt, of which about 4 to 6.5 um a bit sit off with the full supply across them. These pull-ups are now regular pfet_01v8 at 0.15 um, and the same run drew 0.08 uA. The regular devices are slower at 1.0 V with slow PMOS. With them at the old widths the access time rose from 8.91 to 11.63 ns at sf_cold and from 11.79 to 13.77 ns at ss_cold (`signoff sim signoff/sacram.toml access`, with the periphery switch in place). With all of them twice as wide it came back to 10.98 and 13.42 ns, against the 20 ns row, and the control alone drew 0.12 uA from `vdd` in the same retention run at ff_hot.

## Periphery rail slow to discharge

The first discharge device of the periphery switch was 0.42/1 um. In a wake-up run at ss_cold `vddp` still sat at 0.29 V 320 ns after the switch had opened, so the periphery went on leaking from its own charge and a retention window taken then would have read low. The device is now 1/0.15 um, and the rail carries some 10 pF, so it needs about a microsecond. The retention bench waits 42 cycles (1.68 us) after entry before it measures, and checks that the two halves of each window agree within 5%.

## Last clocked cycle before a stopped clock

In the first retention run with a stopped-clock window, the cycle just before the clock stopped drew 56.78 uA against 56.24 uA for the others, because the clock's last falling edge lay inside the window. The stimulus now keeps one more clocked cycle after the running window.

## Sequencer as built

These were met while the sequencer was rebuilt with a `pd` flip-flop and its outputs as the state, and moved to the flow's routed netlist.

- Yosys merged the `arr_on` and `pre_en` flip-flops, which have the same next state, and the SPICE writer refused two ports on one net. Both register blocks now carry `(* keep *)`.
- The reset synchronizer's output failed the removal check of the state flip-flops by 0.17 ns at the fast Liberty corner, and hold repair put a dlygate4sd3_1 on it. `rst_n` now clears every flip-flop directly, and the synchronizer holds RET synchronously.
- The stock flow's port buffering and wire repair chose clkdlybuf4s50_1. The kit's delay cells are now not allowed in the flow.
- A fixed early input delay on `pd` failed hold by 0.16 ns at the slow corner, where the clock tree took 1.05 ns, and repair added a delay gate on `pd`. The input delays of `pd` and `settle` are now taken from the `pd` flip-flop's clock pin.
- The first expectation generator of the transistor bench put the first rising edge 20 ns late and gave 74 wrong edges at tt, with the transistors right. It was fixed, with a known-answer test.
- Forcing the D inputs of the code flip-flops failed on the routed netlist, where `arr_on` and `pre_en` share one D net. The gate-level bench forces the flip-flop outputs instead.

## Routed sequencer at 1.0 V, sf_cold

The sequencer alone in transistors (`signoff sim signoff/sacram.toml seq_spice --corner sf_cold --at vdd=1.0`) missed 148 of 254 edges and hung in DOWN. Three causes stacked. Each kit clock buffer delays the falling edge about 3 ns more than the rising one there, so the bench's driver and the flow's two tree levels left the flip-flops a low phase of 10.7 ns, less than a dfrtp_1 master needs to take a 0. The `pd` flip-flop, a dfstp_1 because it resets to 1, took 25 ns from the clock to a rising output. And with `rst_n` falling at the falling clock edge, `ready` and `run` had not fallen 19 ns later.

- `pd` is now stored inverted in a flip-flop with reset (dfrtp).
- The clock tree is taken out after CTS. The nine flip-flops load the clock pin with some 20 fF, which the system's clock tree drives.
- The bench moves `rst_n` 1 ns after a rising edge, as the system's reset synchronizer would, and the datasheet states how long the outputs take to fall.

The same bench then read 0 of 254 wrong at all five corners at 1.0 V. A trial without the tree alone gave 30 errors, and with the inverted `pd` flip-flop as well 4, all of them the late reset.

## Checkerboard at 0.9 V, ss_cold with the routed sequencer

With the routed sequencer and the switched periphery, the checkerboard at 0.9 V ss_cold (`signoff sim signoff/sacram.toml pattern --corner ss_cold --at vdd=0.9`, commit ab65e02) read 13 of 288 bits wrong, all in the reads of words 0 to 5, the first six writes. The reads showed the cells' starting data, so those writes had been presented before `ready` rose and were ignored, as the pins allow. The sequencer alone at 0.9 V ss_cold (`seq_spice`, same commit) did not wake at all with its inputs driven through kit buffers (162 of 254 edges wrong), so at 0.9 V the kit cells are beyond what this bench can drive. 0.9 V is below the supply range, and the row is a stretch row. The checkerboard now waits 16 cycles after reset instead of ten before its first write, and the same run then read 0 of 288 wrong with no extra `q` transitions (commit ab65e02 with that stimulus).

## Routed sequencer with a coarse time step

To cut the cost of the sequencer's transistor bench its step limit was raised from 0.2 to 2 ns. The run at tt was then 3.5 times cheaper with no wrong edge, but at 1.0 V sf_cold it got 4 of 254 edges wrong (`signoff sim signoff/sacram.toml seq_spice`, the stimulus of commit 38b4318 with a 2 ns limit). The same deck with a 1 ns or 0.5 ns limit read 0 wrong, as the 0.2 ns one did. The sequencer at sf_cold and 1.0 V sits close to its edge, which the review's A2 shows 50 mV lower, so the bench keeps a 0.5 ns limit until that is mended.

## Solver settings that move the access time

While the cost of each whole-macro cycle was being cut, the access deck at tt and 1.0 V was run with other solver settings, each once on the same netlist (the stimulus of commit c10ae91 with its four writes). With the 0.2 ns step limit it read 9.384 ns. With a 2 ns limit it read 9.724 ns, and with 1 ns and 0.5 ns 9.727 and 9.700 ns, so the figure still moves below 0.5 ns. Loosening the tolerances moved it much further: `reltol=2e-3` gave 10.93 ns, `trtol=14` 11.14 ns and `reltol=5e-3` 11.57 ns, and `reltol=5e-3` with a 5 ns limit read a wrong bit. Sources written as B-source tables, which set no breakpoints, cut the time points by a factor of three and read wrong bits, since the steps passed over the 0.15 ns edges. `method=gear` took more points than trapezoidal integration. So every whole-macro bench keeps ngspice's default tolerances, the access and model decks keep the 0.2 ns limit, and the cost was cut by the stimulus instead.

## Sequencer below 1.0 V at the cold slow corners

At 0.95 V the routed sequencer read 132 of 254 edges wrong at ss_cold and 135 at sf_cold (`signoff sim signoff/sacram.toml seq_spice --corner ss_cold --at vdd=0.95`), stuck in ACTIVE through `pd` with `arr_on` high in RET. A run of the same deck with the flip-flops' inner nodes saved showed the register of `pd` (a `dfrtp_1`) stop taking a 0 from its seventh edge. Its master passes a 1 through a special_nfet and a pfet_01v8_hvt in the 20 ns low phase of the clock, and at 0 C with slow pfets both sit near threshold, so the master node reached only 0.19 V before the edge and the keeper pulled it back. Every pull-up of the kit's cells is an hvt pfet. An `inv_1` with 5 fF reached only 0.67 V 19 ns after its input fell (ss_cold, 0.9 V).

Every cell with logic that the flow may pick (364) was then run against its Liberty function by `python3 -m sacram_tools.cell_floor`, with 5 fF on each output. Every flip-flop and latch failed at 0.9 V at ss_cold and at sf_cold, and at 0.95 V at sf_cold. At 0.95 V at ss_cold only `dfrbp_1`, `dfrtp_1`, `dlrtp_2` and `dlrtp_4` passed among them, and at 1.0 V 2 of the 36 flip-flops and latches failed at ss_cold and 4 at sf_cold (the set flip-flops). A flow that kept every failing cell but `dfrtp_1` out still read 133 and 138 wrong edges at 0.95 V. A flip-flop of kit NAND gates read 10 or 11 of 48 checks wrong at 0.9 V. So the mend is a drawn flip-flop with standard-threshold pull-ups, which is not made yet. Until then the sequencer's lowest supply is 1.0 V at ss_cold and sf_cold (0.975 V fails at both) and 0.9 V or lower at tt, ff_hot and fs_hot, and the checkerboard at 0.9 V keeps its 16-cycle wait. The 0.95 V row stands in `signoff/pending`.

## Wake-up judged after a short retention

The wake-up bench held retention for 360 ns, while the read bitlines at ss_cold were still at 222 to 227 mV. In a run with 5 us of retention they were still falling, by about 20 mV for each doubling of the time, and stood at 117 to 119 mV at 5 us (`signoff sim benches/characterize.toml wakeup_settle --corner ss_cold`), while at ff_hot they settle to about 1 mV within 360 ns. The judged wake-up now starts at the operating point in retention, where every floating node of the periphery sits at the level that an endless retention leaves (below 1 mV on the read bitlines at ss_cold), and the cells and the `q` latches take their words by `.ic`. The wake-up time hardly moved (172.93 to 172.81 ns at ss_cold), because the sequencer's count sets it and the precharge finishes well inside it. The long run at ss_cold also passes from its 117 mV (173.38 ns, no wrong read), so both ends are covered. The operating point with 520 initial conditions costs about 90 s of CPU a run more than before.

## Pins in retention

The address and data pins entered the switched periphery through the transmission gates of their registers, whose pfet bodies sit on `vddp`. A pin held high in retention forward-biased those junctions and fed the dead rail. In a deck of the control with its switch and 10 pF on `vddp`, ten pins high drew 161.7 uA at ff 1.2 V 70 C and held `vddp` at 0.357 V (78.1 uA at tt 1.1 V 27 C, 24.7 uA at ss 1.0 V 0 C). The retention bench held every pin low and counted only `vdd` and `vret`, so it could not see this. Each address and data pin now passes two minimum inverters on `vddp` before its register, so every pin meets the periphery at gates only, and the same deck drew no pin current with `vddp` below 1 mV. The clock, `cen` and `wen` already met it at gates only. The retention bench now holds the bus low, high and alternate, and adds the current of every pin source to the whole macro's figure. The buffers add about 0.6 ns to the address and data setup at ss_cold, from a delay deck of the buffer and register; the setup search was not rerun.

## Stopped-clock current read as unsettled after the switch was cut

With the periphery switch at 0.17 um the retention run at ff_hot stopped in its post script: the two halves of the stopped-clock window read 0.1864 and 0.1735 uA, more than the 5% that a settled current may move. The current itself was flat (0.169 uA from `vdd` in every 150 ns of the window). With the clock stopped the step grows to its 2 ns limit, and the trapezoidal rule leaves the current of `vdd` alternating by about 5 uA from point to point around its mean. Between simulated points the trapezoid is the simulator's own charge, but the window's ends and middle fell between points, where the interpolated current is off by up to the ripple. The checker now moves the ends and the middle of a stopped window onto simulated points, and the same run read 0.1721 uA with a drift of 0.02%. The same ripple had made the run at tt stop on its stopped window before, with halves of -0.011 and 0.003 uA, and the old switch's 0.72 uA hid it at ff_hot.

## Switch current summed over two of three fingers

When the periphery switch got its third finger, the wake-up bench still saved and summed the drain currents of `xswitcha` and `xswitchb` only, so the CI run of commit 5cafc7a printed two thirds of the peak current into the periphery (0.288 mA at ss_cold). The figure has no row, so nothing failed. The wake-up decks now sum all three fingers, and the same run at ss_cold printed 0.432 mA with every other figure unchanged (`signoff sim signoff/sacram.toml wakeup --corner ss_cold`).


## Sequencer with its cells' layout capacitance

The benches took the sequencer's kit cells from the kit's plain transistor netlists, which carry no junction areas and no wiring capacitance, and the routed nets had no wire load. With each kit cell as Magic extracts the kit's layout (capacitance only) and each routed net loaded from the flow's SPEF, the routed sequencer read 117 of 254 edges wrong at 1.0 V ss_cold and 132 at 1.0 V sf_cold, and 0 at tt (`signoff sim signoff/sacram.toml seq_spice --corner CORNER --at vdd=1.0`, commit 76e84fe). On one routed netlist (the first attempt below) the wake-up at ss_cold read 173.02 ns with the plain cells and 252.99 ns with the extracted ones.

The cause is the kit's flip-flop at 1.0 V and 0 C, where every pull-up is an hvt pfet near threshold. Its output settles about 20 ns after the edge, and a 0 must reach its input about 20 ns before the next one. Its master opens only once the inverted clock has risen through such a pfet, and the master's keeper, still on while the transmission gate opens, pulls the input node down. In a dfxtp_1 at sf, 1.0 V, 0 C the input node fell to 0.02 V as the master opened, about 13 ns after the clock fell, and rose to only 0.41 V before the clock rose, so the flip-flop never took a 0. None of the sixteen positive-edge flip-flops of the kit took a 0 there, with a kit clock buffer or with an ideal clock, and at ss_cold a toggling dfrtp_1 took its 0 only every second cycle. These came from short decks of single cells, run once and not kept. `python3 -m sacram_tools.cell_floor --extracted` failed 47 of the kit's 62 flip-flops and latches at ss_cold and 59 at sf_cold, with inputs that change 15 ns before the edge.

We made three attempts, each run with the extracted cells:

- Cells and synthesis. The flow left out gates with three or more pull-ups in series, the weakest sizes and single-stage wire buffers, and synthesis mapped for depth. The wake-up at ss_cold still read 252.99 ns, and `seq_wake` read 36 of 98 edges wrong there, in all four `settle` codes.
- Every register but the reset synchronizer as a pair of kit latches (dlrtp_2, the first gated by an inverted clock). Alone, such a pair took both levels at ss_cold and sf_cold with its input up to 26 and 22 ns after the edge. In the routed sequencer the wake-up at ss_cold read 213.06 ns, one edge late, and `seq_wake` at tt took `pd` one edge early, because the first latch closes after its inverted clock, later than a `pd` that moves 1 ns after the edge. With the state decode split out as below, the states at ss_cold cycled through codes off the table.
- Flip-flops as before, with the slow gates still left out and the state decode as a module that synthesis keeps whole, so that `pd_n_q` and `pre_en`, which switch on a wake-up, reach the registers through the final gates only. This is the design now. The wake-up at ss_cold reads 173.09 ns in the CI run of commit 1b38df4, and `seq_wake` 0 wrong edges at tt, ff_hot and fs_hot. At ss_cold `seq_wake` reads 27 of 98 edges wrong and `seq_spice` 91 of 254. There `settle` = 0 follows the table to DOWN, which lasts one edge too long, and `settle` = 1 reaches ACTIVE one edge late; with `settle` = 2 and 3 the sequencer leaves ACTIVE again with `pd` low and then alternates between ACTIVE and WAKE on every edge, and with 2 it drops once to RET, opening the header. At 1.0 V sf_cold the `pd` register still never takes `pd` = 1, so the macro stays active there, and with `settle` = 2 it never leaves WAKE. The documents first called all of this a late ACTIVE, which would have let a user pick `settle` 2 or 3 at the cold corner; the edge by edge reading is from `signoff sim signoff/sacram.toml seq_wake --corner ss_cold` and `--corner sf_cold` at commit 06829e4, outputs read 5 ns before each edge at half the supply, and the datasheet (Operating conditions) and the `settle` pin row now give it.

The wake-up deck of the last attempt first stayed in gmin stepping for more than 20 minutes at ss_cold. The sequencer's outputs now start at their reset level by initial conditions, and the operating point converges. The rows that still fail stand in `signoff/pending`. The cells and gates that the flow may not use are listed with their reasons in `flow/seq/dont_use.txt`.

## Held word lost in the wake-up run at tt

The CI run of commit bea287f read one wrong word in the wake-up run at tt (`wakeup_wrong_reads`): bit 1 of `q` rose at 289.6 ns, in WAKE, before any access was accepted, and the first accepted read then restored the right word. A copy of that deck with more nodes saved, run by ngspice with signoff's start-up file, showed the `q` latch of bit 1 going from 0 to 0.96 V within one 1.2 ns step while the periphery's rail rose through 0.84 V, with its set and reset inputs both held at 0.01 V by the `hold` clamps. No device drives the latch there, so the solver had taken the latch's other state. The same deck with bypass off, or with bypass on and a 0.5 ns step limit, held the word; without signoff's start-up file (no HSPICE compatibility) it held the word with bypass on too. The wake-up bench now runs with bypass off. Its runs took 8.7 to 10.8 minutes in the CI run of commit 1b38df4, against 5.5 to 13.9 minutes with bypass on in that of bea287f; with other runs sharing the machine, the two do not resolve what bypass saves.
