# Design failures

## Write pulse and sense window far too long

The first delay lines used inverters at L = 1.5 um (write) and 1.0 um (sense window). At 1.0 V sf_cold the write pulse came out at 21 ns with `cws` falling 13 ns after `wwl`, and the sense window held `pre_n` high 5 ns after `sae`. Stage delay grows roughly with the square of L, because both the drive and the next gate's capacitance scale with it. The lengths were cut to 0.9 um and 0.6 um. The write pulse is now 9.0 ns at 1.0 V sf_cold.

## Write pulse marginal at ff_hot

At L = 0.8 um the write pulse at ff_hot (1.2 V) was 3.05 ns, just above the 3 ns floor. Since the fast corner shortens the line more than it speeds up the slowest write, the line was set to L = 0.9 um, giving 3.7 ns at ff_hot.

## Clock to rwl over budget at ss_cold

At ss_cold clock to `rwl` was 5.4 ns against 5.0 ns for the clock, register and decoder lines of the budget. The read flip-flop's stacked output pull-up (reset NOR) took 0.73 ns and `pre_n` rose slowly into 120 fF. The stacked pull-up was widened to 4 um with a stronger master and slave pass gate, and the `pre_n` driver to 12 um. Clock to `rwl` is now 4.35 ns at ss_cold and 3.25 ns at 1.0 V sf_cold.
