Design review
=============

The plan was reviewed before any block was designed. Each finding below is a failing case that the
reviewers worked through by hand, with the fix that went into the design and the run that now covers it.
A second reading of the plan later added the address-aliasing case (A1). A review of the first landing's
netlists added C1 to C4, and a review of the resulting plan changes, with short runs of the sense
amplifier alone, added P1 to P4. Where our own simulations contradicted a premise of a finding, the table
says so.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - B1
     - fatal
     - Kit standard cells on the clock-to-``q`` path. At the slowest Liberty point (1.28 V) the clock
       buffer and register alone take 3.2 ns against a 2.0 ns budget, and the output stage 7.8 ns
       against 2.5 ns, so at 1.0 V the access exceeds 20 ns.
     - Every gate from ``clk`` to ``q`` in ``sacram_ctrl``, ``sacram_rowdec`` and the sense amplifier
       is hand-written with nfet_01v8 (or nfet_01v8_lvt) and pfet_01v8_lvt, sized at 1.0 V sf_cold.
       No kit cell is on the access path.
     - ``access_time`` at every corner; the model bench prints the stage delays (clock to wordline,
       replica, sense and output) at 1.0 V at every corner, and doc/model.md records them.
   * - L1
     - fatal
     - At 1.0 V sf_cold the kit cells' pfet_01v8_hvt pull-ups and a plain pfet_01v8 sit at threshold,
       and a latch of standard devices needs Vtn + abs(Vtp) of about 1.6 V.
     - As B1. The sense amplifier's latch uses nfet_01v8_lvt and pfet_01v8_lvt. The sequencer stays on
       kit cells, off the access path.
     - ``access_time``, ``wakeup_time``; the ``seq_spice`` bench runs the synthesized sequencer at
       1.0 V at every corner.
   * - L2
     - serious
     - Hold SNM at 0.7 V, sf_cold: with equal devices the inverter trip point was expected near 0.1 V,
       giving an SNM near 90 mV and a mean minus 4 sigma near 40 mV.
     - Pull-up much stronger than pull-down (pfet 1.5/0.5, nfet 0.42/2.0) and the cell's n-well on
       ``vdda``. The trip-point run (``trip`` at sf_cold) gave 168 mV, and even a minimum-size pair trips
       at 290 mV, so the premise of a 0.1 V trip point was not confirmed by the models.
     - ``hold_snm`` mean and sigma rows at five corners, the goal ``hold_snm_4sigma_mv``; the ``trip``
       bench.
   * - L3
     - serious
     - Retention at ff_hot: minimum-length lvt write stacks were expected to leak about 4 nA each, and a
       write bitline floating between cells at 1 and at 0 keeps one stack a cell conducting, 0.8 to
       1.3 uA for the array.
     - The write-stack line was kept in the retention budget. A single 0.42/0.15 nfet_01v8_lvt leaks
       24 pA at ff_hot with 0.7 V across it, so the leakage premise was not confirmed and the write
       devices stay at minimum length, which also keeps the middle node small for half-select.
     - ``retention_current`` and ``retention_data`` at ff_hot.
   * - B2
     - serious
     - CI time: a self-timed cycle needs hundreds of time points, so a whole-macro pattern could take
       35 to 90 minutes against the 30 minutes allowed to a run.
     - The whole-macro runs were timed and their ``minutes`` set from the measurements in the README.
       The decks use ``.option klu bypass=1`` and save only the nodes they measure.
     - The cost table in the README.
   * - B3
     - serious
     - The half-select row had 200 samples and no corners, so it would have been seeded at the typical
       corner only, while the droop is worst elsewhere.
     - The locked row lists all five corners.
     - ``half_select_droop``, 200 seeds at each corner.
   * - O1
     - serious
     - A model of the access time without the element that times ``sae`` (a gate chain of 3.5 ns against
       a 0.45 ns bitline term) was about 25% off, and its comparison could not fail.
     - ``sae`` is timed by a replica bitline with six always-on read stacks, which tracks the cell's read
       current and bitline load. The model writes the replica stage as replica capacitance times trip
       swing over replica current, plus the trip inverter's own delay, and takes its transistor figure
       from the access deck itself.
     - ``model_access`` at every corner.
   * - L4
     - minor
     - In this kit sf is fast NMOS with slow PMOS, and fs the reverse, so the plan's worst corners were
       swapped and the half-select worst case ran at no corner.
     - sf_cold is 1.2 V, 0 C and fs_hot is 1.0 V, 70 C in the locked corners.
     - The five locked corners.
   * - O2
     - minor
     - A checkerboard across the cells makes every word 0000 or 1111, so a swapped ``q`` lane or column
       select passes the pattern.
     - The access bench writes 0101, 1010, 0011 and 1100 into words 0, 4, 8 and 12, reads them in an
       order in which every ``q`` rises and falls, and prints ``access_ns`` only when every bit reads as
       written.
     - ``access_time``.
   * - A1
     - serious
     - The pattern and access benches pass when an address bit is ignored: with ``a4`` on both inputs of
       the ``a[5:4]`` predecoder, aliased rows have the same checkerboard parity, so the macro could
       hold 32 words and pass every row. Ignoring ``a1`` in the column select passes in the same way.
     - A whole-macro run at the typical corner writes all 64 words with data whose parity bit changes
       with every one-bit address change (and whose other bits cover all 16 values), then reads all 64
       back.
     - The project row ``address_tt`` (bench ``address``).
   * - C1
     - serious
     - ``rrwl`` drove six gates and no wire while a real ``rwl`` drives 32 gates and 12 fF from the same
       driver, so the replica started early and reads passed only because six gates follow ``sae_rep``.
     - Fixed. ``rrwl`` now carries a dummy read row (one read stack a side for each of 16 cells, ten of
       the conducting ones parked at ``vss``, besides the replica's six) and the wire of a read wordline
       at the drawn pitch. The six gates after the replica were kept, because the split at ``sae`` is
       far above the floor at every corner (below).
     - The project row ``read_margin``: the addressed bitline split when ``sae`` rises, at 1.0 V, at
       least 65 mV (the offset mean's 5 mV bound plus six times the sigma row's 10 mV), bench
       ``read_margin`` on the extracted tile, every corner.
   * - C2
     - serious
     - No wire load on ``sa[15:0]``, ``sae_rep``, ``rden``, ``wren``, ``wdrv``, ``ra[3:0]`` or
       ``rrwl``.
     - Fixed. The top level carries a wire capacitor on every net between blocks, from a floorplan
       written beside them, the drawn cell pitch (6.4 by 6.5 um) and the tile's extracted 0.20 fF/um.
       The core's bitline, wordline, select and periphery estimates use the per-net figures of the
       extracted tile (0.20 to 0.33 fF/um), and the tile itself is the extraction.
     - ``function``, ``access_time``, ``q_transitions``.
   * - C3
     - minor
     - Retention: floating write bitlines were expected to settle over 0.4 ms, so the array figure
       would read half of the settled value.
     - Already handled; premise not confirmed. In retention the off precharge pfets outleak the cells'
       write stacks, so the write bitlines stay within 2 mV of ``vdd``, where the active phase leaves
       them (bench ``wbl_retention``: 1,199.9 mV at ff_hot, 1,097.8 mV at tt; from 0 V they recover
       in 0.19 us at ff_hot). The whole macro at ff_hot read the write bitlines at 1.1999 V from 1 us to
       the end of the retention run.
     - ``retention_current``; bench ``wbl_retention`` at every corner.
   * - C4
     - serious
     - The ``q`` latches opened with the sense window, so each ``q`` showed its column's previous result
       for about 2 ns on every read.
     - Fixed. The sense amplifiers lost their SR latch and export ``set`` and ``reset`` rails, both low
       until the latch decides. Each ``q`` is an SR latch set or reset from the addressed column's rails
       through a two-rail 4:1 mux, so ``q`` moves only once a rail has fired.
     - The project rows ``q_transitions`` (access bench, every corner) and ``q_transitions_pattern``
       (checkerboard, every corner).
   * - P1
     - serious
     - With the tile drawn and extracted flat, the retention stimulus named tile cells through the
       hierarchy, so ngspice would ignore its ``.ic`` lines.
     - Fixed. The stimulus generator writes ``xtile.xcell_rRcC_q`` for the tile's cells, with a unit
       test. The write-margin and read-margin decks use the flat names, and the read-margin deck checks
       that its read cell starts where ``.ic`` put it. No other deck probes inside the tile.
     - ``retention_current``, ``retention_data``, ``read_margin``, the write-margin rows.
   * - P2
     - serious
     - A completion detector on ``outn`` and ``outp`` fires before the amplifier decides, because both
       outputs dip together.
     - Fixed as the plan says, with no detector: the ``q`` latches take the resolved rails (C4). In the
       macro at ss_cold the losing rail never rose above 6 mV.
     - ``q_transitions_pattern``, over every row wrap of the checkerboard.
   * - P3
     - serious
     - An ABBA pair with a shared middle drain loads one side about 1 fF more and shifts the offset by
       15 to 19 mV.
     - Fixed. Each half has its own drain, the two ABBA islands form a cross-quad, and the whole
       amplifier is drawn as two mirror images about the column's centre. The nominal extracted offset
       is -0.07 mV at tt (44.5 mV on the first, unsymmetric drawing).
     - The project row ``sense_offset_mean`` (100 seeds at tt, within 5 mV) and ``read_margin``.
   * - P4
     - minor
     - The tile's locked row does not depend on the drawing's parasitics, so a faulty drawing can pass
       it.
     - Fixed. The layout fault straps the lower half of each input-pair island to the other side's
       drain, which the write-margin row cannot see, and LVS refuses it.
     - The ``[[fault]]`` of ``signoff/sacram_tile.toml``.
