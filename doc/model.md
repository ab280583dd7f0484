# Access-time and bit-failure model

The model predicts the read access time at 1.0 V as the sum of four stage delays, each taken from a short ngspice run of our blocks at the corner. It then runs the access testbench's deck for the transistor figure and prints the difference. The bench is `model` in signoff/sacram.toml (`python3 -m model`), a command bench that lists every leaf block and the kit cells of the sequencer and output loads in its `cell` key. Every deck it runs includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the stages and the access deck see the same models, corner, temperature and netlists.

## Access time

```
t_model   = t_wordline + t_replica + t_inverter + t_sense
t_replica = C_rep * (vdd - V_trip) / I_rep
slope     = I_cell / C_bl
split     = slope * t_replica
error     = |t_model - t_transistor| / t_transistor * 100
```

| Term | Run (model/decks) | Netlist | What it measures |
|---|---|---|---|
| `t_wordline` | wordline.sp | schematics | `clk` at 50% to `rrwl` at 90%, in the control, the row decoder, the replica on `rrwl` and `pre_n`, the 16 precharges on `pre_n`, and the wordline and column loads of the core and top level at the drawn pitch (51 fF a read wordline and 49 fF a write wordline with their gates, 157 fF on `cws`, 20.5 fF of wire on `pre_n` and each `sae`, 22.8 fF on `rden` and `wren`) |
| `V_trip` | replica_dc.sp | schematic | replica bitline level at which `sae_rep` crosses half supply, by a DC sweep of the bitline forced through its hierarchical name |
| `I_rep` | replica_dc.sp | schematic | current of the six always-on stacks with `rrwl` high and the bitline at `vdd`, its precharge level |
| `C_rep` | replica_cap.sp | schematic | replica bitline with the stacks off, discharged by a 10 uA sink: C = 10 uA * dt / dV between `vdd` - 20 mV and `V_trip` |
| `t_inverter` | replica_cap.sp | schematic | a second replica discharged by a sink equal to `I_rep`, from its bitline crossing `V_trip` to `sae_rep` at 50%, with the control's sense window gates as load |
| `I_cell` | cell_current.sp | extracted tile | read current of the tile's cell at row 0, column 0, holding 0, with `rwl0` high and `rbl0` and `rblb0` held at `vdd`; rows 1 to 3 hold 1 |
| `C_bl` | bitline_cap.sp | extracted tile and schematics | `rbl0` of a whole column, discharged by a 10 uA sink over the same window as `C_rep`, with every read wordline off and `rblb0` left floating at its precharge level |
| `t_sense` | sense.sp | schematics | `sae_rep` at 50% to the last `q` within 10% of its final level, in the control and the four sense amplifiers of word 0 with the wire of their `set` and `reset` rails, reading 0101, 1010 and 0101; the last two reads are timed |

`C_bl` is the column as the core places it. The extracted tile gives column 0's four cells, its precharge, the sense amplifier's input gate and the tile's own wire, including its coupling to `rblb0` and `cws1`. Rows 4 to 15 are schematic cells with 15.6 fF of wire (12 rows of 6.5 um at 0.20 fF/um), as in the core generator and the read-margin bench. The extraction holds capacitance only, so `I_cell` on the tile equals the schematic cell's current (10.43 uA at tt in both). Its run still fails if the tile's cell does not hold 0.

The discharge is timed from `rrwl` at 90% because `I_rep` is taken with `rrwl` at `vdd`. The replica is sized to load like a real bitline, but the model no longer relies on that. A read bitline falls at `I_cell / C_bl`, and `split` is what it has lost when the replica trips. `C_rep` only sets the replica's own delay. In the sense run one bitline of each column falls at that rate from `t_wordline` after the edge, through 1 kOhm into 25 fF. `sae_rep` rises at `t_wordline + t_replica + t_inverter` after the edge, with the 10 to 90% rise time that the wordline run measured on the real replica. The `q` outputs carry 20 fF and one sky130_fd_sc_hd__inv_1, as in the access deck.

The transistor figure is the access deck (benches/access.sp with the stimulus of benches/stim/access.json), read by `sacram_tools.access`. It simulates the whole macro with the extracted tile. It fails if any bit reads wrong. The bench exits non-zero when a deck fails, an output is missing or garbled, or a crossing is absent.

The bench prints every term as `name = number` (`bitline_ff` is `C_bl`, `replica_ff` is `C_rep`). `replica_check_ns` is the real replica's delay from `rrwl` at 90% to `sae_rep` at 50% in the wordline run, printed beside `replica_ns` and `inverter_ns`. The `sae_rep` crossing is searched from the clock edge, so a replica that fires before `rrwl` is up gives a negative `replica_check_ns` and the run goes on. A crossing that never comes still fails the run. `rwl_ns` is `clk` to `rwl0` at 50%.

## Results

Each row is one run of `signoff sim signoff/sacram.toml model --corner CORNER` (nominal seed, vdd = 1.0 V as the row sets it, the tile extracted). tt and ss_cold ran on commit 85409db, and ff_hot, sf_cold and fs_hot on b065d11, which changes no file that the bench reads. The row `model_access` (at most 15%) was met at every corner.

| Corner | t_wordline (ns) | C_rep (fF) | C_bl (fF) | t_replica (ns) | t_inverter (ns) | replica check (ns) | I_cell (uA) | split (mV) | t_sense (ns) | model (ns) | transistors (ns) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.544 | 34.3 | 35.1 | 0.155 | 0.218 | 0.404 | 10.43 | 46.0 | 4.723 | 8.640 | 8.884 | 2.75 |
| ss_cold | 4.648 | 34.6 | 35.5 | 0.241 | 0.355 | 0.682 | 7.39 | 50.1 | 6.242 | 11.485 | 11.793 | 2.61 |
| ff_hot | 2.969 | 35.3 | 35.0 | 0.105 | 0.136 | 0.229 | 13.82 | 41.5 | 3.883 | 7.093 | 7.330 | 3.23 |
| sf_cold | 3.510 | 33.5 | 34.4 | 0.162 | 0.179 | 0.323 | 14.85 | 69.9 | 4.804 | 8.655 | 8.913 | 2.89 |
| fs_hot | 4.244 | 36.8 | 36.7 | 0.109 | 0.241 | 0.412 | 7.12 | 21.1 | 5.782 | 10.376 | 10.653 | 2.60 |

The measured column comes within 3% of the replica at every corner (0.99 to 1.03 times `C_rep`), so the replica tracks the drawn column. Against the last CI run before this change, which took the slope as `I_cell / C_rep`, the model moved by 2 ps at most and the error by 0.02 point at most. A run took 6.0 to 6.9 CPU minutes and peaked at 3.18 GB, nearly all of it in the access deck.

The CI run on a clean clone of commit 4fa4db2, which holds the control changes for 0.9 V, gave the same model figures within 5 ps at every corner, and errors of 2.82 (tt), 2.60 (ss_cold), 3.23 (ff_hot), 2.89 (sf_cold) and 2.59% (fs_hot). The transistor access times did not move.

The CI run of commit 49b89bc, with the switched periphery and the regular-threshold `q` latches and drivers, gave errors of 5.04 (tt), 4.62 (ss_cold), 5.21 (ff_hot), 5.83 (sf_cold) and 5.17% (fs_hot), against transistor access times of 9.38, 13.42, 7.48, 10.98 and 10.99 ns. The model still takes its output stage from its own sense deck, which holds the new latches, but its stage decks run the periphery from `vdd` with no switch, and it now reads 0.39 to 0.64 ns low at every corner; the switch's drop is one likely part of that, not traced. The table above is from the earlier runs and was not redone.

`split` is the model's split when the replica trips. The read-margin bench measures the split when `sae` rises, after the six gates that follow the replica, and found 429.2 to 754.2 mV in that CI run.

The planted fault `replica_load_on_vss` (README, Sign-off) puts the replica's dummy sense input on vss. On a patched copy of commit dd375ca, before the model took its bitline from the tile, the model bench at tt read `C_rep` 40.3 fF against 34.3, `t_replica` 0.182 ns against 0.155 and a model access time of 8.686 ns against 8.639, with the transistors at 8.940 ns against 8.884. The supply current row catches the fault (163.5 uA in the CI run).

Before the model's decks took the wire loads of the drawn pitch, the model read 7.934 ns at tt against 8.884 ns (10.7%), because its wordline and sense runs still carried the first landing's estimates.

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

`python3 -m model.failure model/margins.csv` (`make failure`) prints, for supplies from 0.6 to 1.2 V in 50 mV steps, the probability that a cell fails hold, write or read and that at least one of the 256 bits fails. Each margin is taken as normal and fails below zero:

```
p_hold  = Q(snm_mean / snm_sigma)
p_write = Q(write_mean / write_sigma)
p_read  = Q((split - |offset_mean|) / offset_sigma)
p_cell  = 1 - (1 - p_hold) * (1 - p_write) * (1 - p_read)
p_array = 1 - (1 - p_cell)^256
```

A read fails when the sense amplifier's offset beats the split of the addressed bitlines when `sae` rises. The split is the read-margin bench's figure on its nominal seed, and the offset's mean and sigma come from the sense-offset bench's seeds. The mismatch of the read cell and of the replica, which moves the split, is not in the read term. The three margins are treated as independent. Each mean and sigma is interpolated linearly in supply between the points of the table and extended from its end segments. Hold SNM is taken against the retention supply `vret` and the other margins against `vdd`, and the sweep sets both to the same value.

### Margin table

model/margins.csv is generated by `make margins` (`python3 -m model.margins`), which runs the four sweeps below with `signoff sim`. It reads every run's figure from that run's log, checks each sigma against the spread that signoff printed, and writes the table only when every run gave its figure. A row that a run misses, such as the read margin's 65 mV floor, does not stop it, but a run that prints no figure, or a count of runs other than the one asked for, fails the target. `MARGIN_JOBS` sets `-j` (2 by default).

The table in the project comes from `make margins MARGIN_JOBS=1` on commit b065d11, run on 2026-12-24 (60.5 minutes of wall time and 60 CPU minutes, one run at a time). The commands are listed at the top of the file.

| Margin | Bench, figure | Netlist | Corner | Supply (V) | Samples | Mean (mV) | Sigma (mV) |
|---|---|---|---|---|---|---|---|
| hold SNM | hold_snm, snm_mv | schematic cell | sf_cold | vret 0.5 | 20 | 30.6 | 3.99 |
| | | | | vret 0.6 | 20 | 92.9 | 3.46 |
| | | | | vret 0.7 | 20 | 153.6 | 3.37 |
| write margin | write_margin, margin_mv | extracted tile | fs_hot | 0.8 | 20 | 75.9 | 10.02 |
| | | | | 0.9 | 20 | 136.7 | 11.30 |
| | | | | 1.0 | 20 | 201.0 | 11.55 |
| | | | | 1.1 | 20 | 267.3 | 11.73 |
| | | | | 1.2 | 20 | 335.5 | 11.87 |
| read split | read_margin, split_mv | extracted tile | fs_hot | 0.8 | nominal | 202.8 | |
| | | | | 0.9 | nominal | 335.9 | |
| | | | | 1.0 | nominal | 430.0 | |
| | | | | 1.1 | nominal | 516.1 | |
| | | | | 1.2 | nominal | 593.0 | |
| sense offset | sense_offset, offset_mv | extracted tile | tt | 0.8 | 100 | 0.37 | 6.11 |
| | | | | 1.0 | 100 | -0.02 | 6.90 |

The hold figures equal those of the earlier hand-typed table, which used the same seeds. Its write figures differ (207.2 against 201.0 mV at 1.0 V, both of 20 samples), and since that table named no commit, the difference was not traced.

The read split is taken at fs_hot, where the last CI run read the least split of the five corners at 1.0 V (430.0 mV, against up to 749.1 mV). We also ran the other corners at 0.8 V (`signoff sim signoff/sacram.toml read_margin --corner tt,ss_cold,ff_hot,sf_cold --at vdd=0.8`, commit b065d11). They gave 392.5 mV at tt, 428.9 mV at ff_hot and 605.7 mV at sf_cold. At ss_cold the bench printed no figure. `sae` rose 35.8 ns after the read's clock edge, later than the window in which the bench looks for the rails (up to 35 ns after the edge), so it counted both reads as unresolved. The bitline levels that it measured at `sae` were split the right way by 367 and 376 mV. At 0.9 V ss_cold resolved with 466.4 mV (`--corner ss_cold --at vdd=0.9`), against 335.9 mV at fs_hot. fs_hot therefore has the least split at 0.8 and 0.9 V as well. The slow read at ss_cold and 0.8 V is a timing miss, which the failure model does not cover. It lies below the 1.0 V floor of the active supply.

### Results

| vdd (V) | hold SNM (mV) | write margin (mV) | split (mV) | p_read | p_cell | p_array |
|---|---|---|---|---|---|---|
| 0.70 | 153.6 | 15.2 | 69.8 | 4.9e-34 | 4.2e-2 | 1.0 |
| 0.75 | 184.0 | 45.5 | 136.3 | 4.2e-117 | 6.1e-7 | 1.6e-4 |
| 0.80 | 214.4 | 75.9 | 202.8 | 3.6e-241 | 1.8e-14 | 4.6e-12 |
| 0.85 | 244.8 | 106.3 | 269.3 | under 1e-300 | 1.0e-23 | 2.6e-21 |
| 0.90 | 275.2 | 136.7 | 335.9 | under 1e-300 | 5.4e-34 | 1.4e-31 |

![Bit-failure probability against supply](plots/failure.png)

The plot is drawn from model/margins.csv by `make doc/plots/failure.png` (`scripts/plots.py --failure`). It is the model's sweep in 10 mV steps, with the margins of the run above. Curves end where they fall under 1e-30, and the shaded part lies below the lowest measured write and read point, where both are extended.

Write margin sets the floor at about 0.8 V. The read term adds nothing from 0.7 V up, because the sense offset's sigma (6 to 7 mV) is small against the split. Below 0.7 V the extended split falls fast (3.2 mV at 0.65 V, p_read 0.32), but there the write margin has already failed. Hold SNM is 27 sigma or more above zero from 0.6 V up and adds nothing to the table. The hold bench sweeps its forcing sources to 0.7 V only, so hold SNM above 0.7 V is extended from the 0.6 to 0.7 V segment. Twenty samples give sigma to within about 16% (one standard error), and the tails beyond about 6 sigma rest on the normal assumption alone.
