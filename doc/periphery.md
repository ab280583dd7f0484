# Periphery

The periphery is three hand-sized blocks on the switched supply `vddp`: the control (`sacram_ctrl`), the row decoder (`sacram_rowdec`) and one write driver per bit (`sacram_write`), with the column periphery inside the core on the same rail. Every gate is nfet_01v8 with pfet_01v8_lvt pull-ups, except the `q` latches and drivers (below). The pfet_01v8_lvt has a minimum length of 0.35 um and gives about a quarter of the nfet's current at 1.0 V sf_cold (22 against 92 uA/um), so pull-ups on timed paths are three to four times the width of the pull-downs. The row decoder's 16 identical rows are typed out by `spice/sacram_rowdec.py`, which is committed beside its output. The control and the write driver are written by hand.

## Read

The edge loads the read flip-flop with `!cen & wen & ready`, decoded ahead of the edge. `ready` reaches both decodes through a buffer whose first inverter switches well below mid-supply, because the sequencer's library flip-flop raises it slowly at low supply (about 40 ns at 0.9 V ss_cold). Its output turns the read precharge off, and `rden` rises only once `pre_n` itself is high. The row decoder raises `rwl` of the addressed row and `rrwl`, through a driver that is a copy of a row's with its select input tied high. When the replica raises `sae_rep`, an SR latch opens the sense window. The window clears the read flip-flop, which drops `rden`, and raises `sae` of the registered column. Each sense amplifier of that column raises one of its two rails once it has decided, `set` for a 1 and `reset` for a 0. For every bit, a NAND-NAND mux on each rail passes the addressed column's `set[4b+c]` and `reset[4b+c]` to an SR latch of cross-coupled NOR gates, which drives `q`. Both rails are low while `sae` is low, so `q` holds through writes and idle cycles and moves only once a rail has fired. A delay line of seven long-channel inverters closes the window, and `pre_n` returns low after that. The replica then precharges and `sae_rep` falls. No step waits for the clock's low phase.

## Write

The write flip-flop takes `!cen & !wen & ready`. It turns the write precharge off and raises `cws` of the registered column at once. `wren` and `wdrv` wait for `wpre_n` to be high. A line of seven long-channel inverters (L = 0.9 um) times the pulse. Its last tap clears the flip-flop, which drops `wren` and `wdrv`. The last two stages are reset from the first two taps, so the clear ends two stages after the flip-flop drops. At 0.9 V ss_cold that is 29.2 ns after the edge, where the full return took 38.0 ns and in the whole macro ran past the next edge. The second tap holds `wpre_n` high a little longer, and the fourth holds `cws` until the write bitlines have been precharged. The driver has no pull-up of its own, so a released driver leaves the bitlines to the precharge.

## Precharge enable

While `pre_en` is 0 both precharges are off, and `ready` is then 0 too, so no access starts. Address and data registers load on every edge. An ignored cycle changes `ra`, `wd` and the column select but never opens a wordline or raises `sae`, so `q` holds.

## Switched supply and hold

`sacram_pswitch` connects `vddp` to `vdd` through three 100 um pfet_01v8 fingers at 0.17 um while `arr_on` is 1, and pulls it to 0 V through a small nfet while `arr_on` is 0. The channel is longer than the minimum because at 0.15 um the off switch leaked 0.72 uA at ff_hot, most of the macro's standby with the clock stopped, and the third finger keeps the on-resistance at ss_cold. A minimum pull-down drives the switch gate, so the rail comes up slowly, and the rush into the periphery peaks at 0.43 mA at ss_cold and about 2.6 mA at ff_hot (the wake-up bench prints it at every corner; doc/datasheet.md gives the runs). `hold`, the inverse of the sequencer's `run`, clamps every `rwl`, `wwl`, `rrwl` and `cws` to `vss`, holds the read and write flip-flops' outputs low, and clamps the set and reset inputs of the `q` latches. It stays high through WAKE, so the periphery powers up with no access running, and falls one registered cycle after the switch has closed.

The host's pins meet the switched periphery only at gate terminals, because a host leaves its bus wherever it last was. `clk`, `cen`, `wen` and `ready` drive the gates of the clock buffer and the accept decode directly. The address and data pins pass two minimum inverters on `vddp` ahead of their registers' input transmission gates. Before these were added, a pin held high in retention forward-biased the junctions of those gates' pfets, whose bodies sit on `vddp`, and fed the dead rail. In a deck of the control with its switch and 10 pF on `vddp`, ten pins high drew 161.7 uA at ff 1.2 V 70 C and held `vddp` at 0.357 V (78.1 uA at tt 1.1 V 27 C, 24.7 uA at ss 1.0 V 0 C). With the buffers the pins draw nothing there and `vddp` stays at 0.8 mV. The clock is not gated by `hold`, because `hold` falls while `clk` is high and a gated clock would give the control a second rising edge within the cycle. The buffers add about 0.6 ns from the pin to the master latch at ss_cold and 1.0 V, so the address and data setup times grow and their hold times shrink by about as much.

The `q` latches and drivers stay on `vdd`, because `q` must keep the last word read across retention. Their pull-ups are regular pfet_01v8 at 0.15 um, twice the width of the lvt devices that they replaced: an off pfet_01v8_lvt leaks about 100 nA/um at ff_hot, and the lvt latches drew 2.4 uA in retention. The regular devices cost about 2 ns of access at 1.0 V with slow PMOS (doc/failures.md).

With the switch and the clamps in place and the lvt latches still in, the access at tt and 1.0 V read 9.16 ns, against 8.88 ns without them (`signoff sim signoff/sacram.toml access --corner tt`).

## Testbench results

`benches/periph.sp` runs the control, the decoder and four write drivers with estimated loads, and sixteen sense amplifiers whose read bitlines are held 100 mV apart by sources. It feeds the inputs through 1 kOhm with 150 ps edges at 25 MHz and loads each `q` with 20 fF and one gate. A precharged node that `rrwl` discharges stands in for the replica. The sequence is an ignored read with `ready` low, a read of row 0 column 0, a write of 1010 to row 5 column 2, a read of row 9 column 1, and an ignored read and write with `ready` low. `ctrl_errors` counts the failed checks out of `ctrl_checks`. These cover wordlines, selects, `sae`, write bitlines, `q` values, `q` holding through the write, and the order of the read and write edges. A write pulse under 3 ns is counted as an error, and so is a `q` that crosses 50% after `sae` has fallen.

| Corner | vdd (V) | clk to rwl (ns) | clk to rden end (ns) | sae to q (ns) | q to sae fall (ns) | clk to q (ns) | write pulse (ns) | cws after wwl (ns) | errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 3.26 | 6.97 | 2.35 | 2.26 | 9.10 | 7.16 | 4.62 | 0 of 320 |
| sf_cold | 1.0 | 3.25 | 6.83 | 2.35 | 2.83 | 9.02 | 9.79 | 5.98 | 0 of 320 |
| fs_hot | 1.0 | 3.92 | 8.06 | 2.83 | 2.50 | 10.51 | 7.05 | 4.75 | 0 of 320 |
| ss_cold | 1.0 | 4.35 | 9.39 | 3.11 | 3.22 | 12.33 | 10.31 | 6.32 | 0 of 320 |
| ff_hot | 1.0 | 2.70 | 5.64 | 1.89 | 1.86 | 7.27 | 5.65 | 3.77 | 0 of 320 |
| tt | 1.1 | 2.44 | 5.20 | 1.76 | 1.76 | 6.77 | 5.65 | 3.60 | 0 of 320 |

The `sae` to `q` figure covers the sense amplifier at a 100 mV split, the mux, the `q` latch and the driver. Clock to `q` includes the stand-in replica, which takes about 3.5 ns from `rrwl` to `sae_rep` at 1.0 V sf_cold. It is not the macro's access time.

The table is from `signoff sim signoff/sacram.toml periph --corner CORNER --at vdd=VDD` at commit f3f33ba, before the switched supply, the hold clamps and the regular `q` pull-ups, and has not been run since. The write pulses are 6 to 9% longer than before the write line's fast return, because of the gate load it adds on the first two taps, and the read figures did not move. At 1.2 V ff_hot the write pulse is 3.97 ns. A copy of the bench that also measures the write clear reads 0 of 320 errors at 0.9 V ss_cold, with a write pulse of 16.6 ns, clk to q of 21.6 ns and the clear ending 29.2 ns after the edge. These are schematic runs at the nominal seed. No mismatch samples and no extracted netlists have been run.
