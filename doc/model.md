# Access-time and bit-failure model

The model predicts the read access time at 1.0 V as the sum of four stage delays, each taken from a short ngspice run of our blocks at the corner. It then runs the access testbench's deck for the transistor figure and prints the difference. The bench is `model` in signoff/sacram.toml (`python3 -m model`), a command bench that lists every leaf block and the kit cells of the sequencer and output loads in its `cell` key. Every deck it runs includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the stages and the access deck see the same models, corner, temperature and netlists.

## Access time

```
t_model   = t_wordline + t_replica + t_inverter + t_sense
t_replica = C_rep * (vdd - V_trip) / I_rep
split     = (vdd - V_trip) * I_cell / I_rep
error     = |t_model - t_transistor| / t_transistor * 100
```

| Term | Run (model/decks) | What it measures |
|---|---|---|
| `t_wordline` | wordline.sp | `clk` at 50% to `rrwl` at 90%, in the control, the row decoder, the replica on `rrwl` and `pre_n`, the 16 precharges on `pre_n`, and the wordline and column loads of the core and top level at the drawn pitch (51 fF a read wordline and 49 fF a write wordline with their gates, 157 fF on `cws`, 20.5 fF of wire on `pre_n` and each `sae`, 22.8 fF on `rden` and `wren`) |
| `V_trip` | replica_dc.sp | replica bitline level at which `sae_rep` crosses half supply, by a DC sweep of the bitline forced through its hierarchical name |
| `I_rep` | replica_dc.sp | current of the six always-on stacks with `rrwl` high and the bitline at `vdd`, its precharge level |
| `C_rep` | replica_cap.sp | replica bitline with the stacks off, discharged by a 10 uA sink: C = 10 uA * dt / dV between `vdd` - 20 mV and `V_trip` |
| `t_inverter` | replica_cap.sp | a second replica discharged by a sink equal to `I_rep`, from its bitline crossing `V_trip` to `sae_rep` at 50%, with the control's sense window gates as load |
| `I_cell` | cell_current.sp | read current of one cell holding 0, with `rwl` high and `rbl` held at `vdd` |
| `t_sense` | sense.sp | `sae_rep` at 50% to the last `q` within 10% of its final level, in the control and the four sense amplifiers of word 0 with the wire of their `set` and `reset` rails, reading 0101, 1010 and 0101; the last two reads are timed |

The discharge is timed from `rrwl` at 90% because `I_rep` is taken with `rrwl` at `vdd`. The replica carries the load of a real bitline, so a read bitline falls at `I_cell / C_rep` and has split by `split` when the replica trips. In the sense run one bitline of each column falls at that rate from `t_wordline` after the edge, through 1 kOhm into 25 fF. `sae_rep` rises at `t_wordline + t_replica + t_inverter` after the edge, with the 10 to 90% rise time that the wordline run measured on the real replica. The `q` outputs carry 20 fF and one sky130_fd_sc_hd__inv_1, as in the access deck.

The transistor figure is the access deck (benches/access.sp with the stimulus of benches/stim/access.json), read by `sacram_tools.access`. It fails if any bit reads wrong. The bench exits non-zero when a deck fails, an output is missing or garbled, or a crossing is absent.

The bench prints every term as `name = number`. `replica_check_ns` is the real replica's delay from `rrwl` at 90% to `sae_rep` at 50% in the wordline run, printed beside `replica_ns` and `inverter_ns`. `rwl_ns` is `clk` to `rwl0` at 50%.

## Results

With the drawn tile, the dummy read row on `rrwl`, the rail latches for `q` and the wire loads of the drawn pitch, the model bench of the CI run on a clean clone gave these figures (nominal seed, 1.0 V, the access deck at its 0.2 ns step and the tile extracted):

| Corner | t_wordline (ns) | C_rep (fF) | t_replica (ns) | t_inverter (ns) | I_cell (uA) | split (mV) | t_sense (ns) | model (ns) | transistors (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.544 | 34.3 | 0.155 | 0.218 | 10.43 | 47.1 | 4.723 | 8.639 | 8.884 | 2.76 |
| ss_cold | 4.648 | 34.6 | 0.241 | 0.355 | 7.39 | 51.4 | 6.240 | 11.483 | 11.793 | 2.63 |
| ff_hot | 2.969 | 35.3 | 0.105 | 0.136 | 13.82 | 41.2 | 3.883 | 7.094 | 7.330 | 3.23 |
| sf_cold | 3.510 | 33.5 | 0.162 | 0.179 | 14.85 | 71.7 | 4.804 | 8.655 | 8.913 | 2.89 |
| fs_hot | 4.244 | 36.8 | 0.109 | 0.241 | 7.12 | 21.0 | 5.782 | 10.376 | 10.653 | 2.61 |

`split` is the model's split when the replica trips. The read-margin bench measures the split when `sae` rises, after the six gates that follow the replica, and finds 430 to 749 mV.

Before the model's decks took the new wire loads, the model read 7.934 ns at tt against 8.884 ns (10.7%), because its wordline and sense runs still carried the first landing's estimates.

### First landing

Each row is one run of `signoff sim signoff/sacram.toml model --corner CORNER`, on the schematics, nominal seed, vdd = 1.0 V as the row sets it. These runs used the access deck with its earlier 2 ns time-step limit; the deck now limits the step to 0.2 ns, which moves the transistor figure at tt from 8.962 to 8.579 ns.

| Corner | t_wordline (ns) | V_trip (V) | I_rep (uA) | C_rep (fF) | t_replica (ns) | t_inverter (ns) | replica check (ns) | I_cell (uA) | split (mV) | t_sense (ns) | model (ns) | transistors (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.031 | 0.717 | 62.6 | 23.0 | 0.104 | 0.176 | 0.299 | 10.43 | 47.1 | 4.986 | 8.298 | 8.962 | 7.41 |
| ss_cold | 3.962 | 0.691 | 44.4 | 23.4 | 0.163 | 0.274 | 0.485 | 7.39 | 51.4 | 6.723 | 11.121 | 12.287 | 9.49 |
| ff_hot | 2.546 | 0.753 | 82.9 | 24.0 | 0.071 | 0.117 | 0.186 | 13.82 | 41.2 | 4.047 | 6.782 | 7.333 | 7.52 |
| sf_cold | 2.806 | 0.570 | 89.1 | 22.3 | 0.108 | 0.141 | 0.265 | 14.85 | 71.7 | 4.641 | 7.695 | 8.454 | 8.97 |
| fs_hot | 3.691 | 0.874 | 42.7 | 25.4 | 0.075 | 0.205 | 0.310 | 7.12 | 21.0 | 6.322 | 10.293 | 11.049 | 6.84 |

A run took 190 to 224 s on a loaded machine, nearly all of it in the access deck, which peaked at 3.2 GB. The stage decks take about 40 s together. With the 0.2 ns step the access deck alone takes about 5.5 CPU minutes at tt, and the bench's `minutes = 20` allows for that.

## Known misses

The model reads low at every corner. A run of the access deck at tt that saved the inner nodes, and a run with a finer time step, showed where the difference lies:

- The access deck steps 300 to 450 ps at a time through the read (maximum step 2 ns, `bypass=1`), so its crossings of `sae_rep` and of `q` are interpolated over that step. The last `q` went from 0.52 V to -0.01 V in one 350 ps step. A copy of the deck at tt with a maximum step of 0.1 ns (run by hand with ngspice on the same header and netlist, 608 s) read every bit right and gave 8.457 ns against 8.962 ns. Against that figure the model is 1.9% low. Most of the model's error at tt is therefore the reference's own time step.
- In the first landing, `sa` to `q` at 50% took 1.6 to 1.7 ns in the macro and 1.45 to 1.5 ns in an earlier sense run at tt, whose bitlines held a fixed split. The `q` latches now take the sense amplifiers' rails, and that part of the path is the same in both decks.
- `t_replica` alone leaves out the charge that `rrwl` couples into the replica bitline as it rises. With `t_inverter` the two replica terms come within 0.05 ns of `replica_check_ns` at every corner.

## Bit-failure probability against supply

`python3 -m model.failure model/margins.csv` (`make failure`) prints, for supplies from 0.6 to 1.2 V in 50 mV steps, the probability that a cell fails hold or write and that at least one of the 256 bits fails. A margin fails when it falls below zero, and each margin is taken as normal:

```
p_margin = Q(mean / sigma)
p_cell   = 1 - (1 - p_hold) * (1 - p_write)
p_array  = 1 - (1 - p_cell)^256
```

The mean and sigma of each margin are interpolated linearly in supply between the points of the table and extended from its end segments. The points come from sample runs at each margin's worst corner:

| Margin | Command | Supply (V) | Mean (mV) | Sigma (mV) | Samples |
|---|---|---|---|---|---|
| hold SNM | `signoff sim signoff/sacram.toml hold_snm --corner sf_cold --at vret=0.5 --samples 20` | 0.5 | 30.6 | 3.99 | 20 |
| hold SNM | same, `--at vret=0.6` | 0.6 | 92.9 | 3.46 | 20 |
| hold SNM | same, without `--at` | 0.7 | 153.6 | 3.37 | 20 |
| write margin | `signoff sim signoff/sacram.toml write_margin --corner fs_hot --at vdd=0.8` | 0.8 | 81.8 | 12.96 | 200 |
| write margin | same, `--at vdd=1.0 --samples 20` | 1.0 | 207.2 | 12.78 | 20 |
| write margin | same, `--at vdd=1.2 --samples 20` | 1.2 | 340.2 | 13.50 | 20 |

The hold bench sweeps its forcing sources to 0.7 V only, so hold SNM above 0.7 V is extended from the 0.6 to 0.7 V segment. Write margin below 0.8 V is extended from the 0.8 to 1.0 V segment. Both margins are treated as independent.

| vdd (V) | hold SNM (mV) | write margin (mV) | p_cell | p_array |
|---|---|---|---|---|
| 0.70 | 153.6 | 19.0 | 7.2e-2 | 1.0 |
| 0.75 | 184.0 | 50.4 | 5.3e-5 | 1.4e-2 |
| 0.80 | 214.4 | 81.8 | 1.4e-10 | 3.6e-8 |
| 0.85 | 244.8 | 113.1 | 9.9e-19 | 2.5e-16 |
| 0.90 | 275.2 | 144.5 | 1.5e-29 | 3.9e-27 |

Write margin sets the floor at about 0.8 V. Hold SNM is 27 sigma or more above zero from 0.6 V up and adds nothing to the table. Twenty samples give sigma to within about 16% (one standard error), and the tails beyond about 6 sigma rest on the normal assumption alone.
