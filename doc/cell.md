# Cell sizing

The cell is the plan's 12T cell with the sizes below. Every figure in this note comes from a schematic run with the kit's models and junction areas on every device.

| Device | Kind | W/L (um) | Reason |
|---|---|---|---|
| pull-up | pfet_01v8 | 1.5/0.5 | long, so it leaks little at ff_hot and stays weaker than the write stack at fs_hot |
| pull-down | nfet_01v8 | 0.42/2.0 | long and narrow, so the trip point rises at sf_cold and the storage node carries the gate area |
| write row, write column | nfet_01v8_lvt | 0.42/0.15 | smallest modelled width, so the middle node stays small |
| read access, read drive | nfet_01v8 | 0.42/0.3 | above minimum length, still several microamps of read current |

## Trip point at 0.7 V

The inverter alone was run once at sf_cold, vret = 0.7 V (`signoff sim signoff/sacram.toml trip --corner sf_cold`, deck benches/trip.sp). It printed:

```
trip sf_cold: trip=0.16795, trip_mv=167.95, snm_q0_mv=160.97, snm_q1_mv=160.97, snm_mv=160.97
```

The trip point is 168 mV and two copies of the inverter allow a hold SNM of 161 mV. The models do not show the trip point near 0.1 V that the plan expected for equal devices. A minimum-size pair (0.42/0.15 each) already trips at 290 mV at sf_cold, because at 0.7 V both devices are below threshold and the minimum-length pfet_01v8 has the lowest threshold of its bins. The long pull-up was chosen for leakage and writability, and it lowers the trip point to 168 mV, which still leaves a nominal SNM of 158 mV in the cell.

## Node capacitance and half-select

At sf_cold and 1.2 V the storage node carries 14.7 fF and the middle node 0.475 fF, a ratio of 31 (small-signal current at 1 MHz into each node, the write devices off). One cell whose middle node starts at 0 V drooped by 0.3 mV when its row write line rose in 150 ps, because the pull-up restores q within the edge. The half-select bench over a whole row is not part of this block.

## Leakage at ff_hot, 0.7 V

One cell holding q = 1, with both write bitlines held at 0, 0.35 or 0.7 V through 1 kohm and the read bitlines at 0 V, drew 10 to 16 pA from vdda, averaged over the second microsecond of a 2 us transient. One nfet_01v8_lvt of 0.42/0.15 leaks 24 pA at ff_hot with 0.7 V across it, so the minimum length meets the write-stack budget of 0.4 nA by a wide margin and sets no length. The minimum-length pfet_01v8 leaks 0.52 nA under the same conditions, which is why the pull-up is long.

## Read current

With the cell holding q = 0 and rbl held at 1.0 V, the read stack sinks 7.5 uA at ss_cold and 15.3 uA at sf_cold. A 16-cell column split by 150 mV 0.47 ns after the read wordline crossed half supply at ss_cold, and 0.24 ns at sf_cold.

## Bench figures

These are `signoff sim` runs of the schematic, one nominal run per corner unless seeds are given. Write margin is at vdd = 1.0 V.

| Bench | Corner | Figure |
|---|---|---|
| hold_snm | tt | 225.7 mV |
| hold_snm | sf_cold | 158.15 mV; 5 seeds 149.5 to 154.2 mV, sigma 1.98 mV |
| hold_snm | fs_hot | 294.4 mV |
| write_margin | tt | 349.7 mV |
| write_margin | ss_cold | 259.0 mV |
| write_margin | sf_cold | 436.7 mV (writing 1), 510.6 mV (writing 0) |
| write_margin | ff_hot | 448.6 mV |
| write_margin | fs_hot | 5 seeds 192.6 to 237.4 mV, sigma 17.9 mV |
| sense_offset | tt | -0.02 mV; 5 seeds -10.0 to 18.0 mV, sigma 10.6 mV |

Five seeds give only a rough sigma. The 200-seed rows have not been run.
