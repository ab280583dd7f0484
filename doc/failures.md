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
