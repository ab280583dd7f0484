Design review
=============

The plan was reviewed before any block was designed. Each finding below is a failing case that the
reviewers worked through by hand, with the fix that went into the design and the run that now covers it.
A second reading of the plan later added the address-aliasing case (A1). A review of the first landing's
netlists added C1 to C4, and a review of the resulting plan changes, with short runs of the sense
amplifier alone, added P1 to P4. With every row of the specification met, a review of the built design added R1 to R14,
and a review of the plan's answer to them added S1 to S5. The rows of those two reviews that concern the
sequencer, the first read after a wake-up, the periphery in retention and CI are below; the others (R4,
R7 to R13, S3, S4) concern the drawn core and the verification, and are not yet handled. Where our own
simulations contradicted a premise of a finding, the table says so. The review of the always-on landing
and of the plan's answer to it has a table of its own at the end.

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
     - Handled at the time, and superseded by R14. In retention the off precharge pfets then outleaked
       the cells' write stacks, so the write bitlines stayed within 2 mV of ``vdd`` (bench
       ``wbl_retention``, which holds that always-on precharge). The precharges now sit on the switched
       rail, which is at 0 V in retention, so the write bitlines no longer stay at ``vdd``. The
       retention bench therefore waits 1.68 us after entry, and both halves of its measuring window
       must agree within 5%.
     - ``retention_current``, ``standby_current``. No row runs ``wbl_retention``.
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
   * - R1
     - serious
     - Synthesis re-encoded the sequencer one-hot and dropped the default branch, so the all-zero code
       held itself with ``arr_on``, ``pre_en`` and ``ready`` low, and a ``pd`` edge that two state
       flip-flops took on different edges hung the macro in retention until ``rst_n``.
     - Fixed. The four output flip-flops are the state (RET 0000, WAKE 1100, ACTIVE 1111, DOWN 1101
       in ``arr_on``, ``pre_en``, ``ready``, ``run``), so neither synthesis can re-encode it, and any
       code that the table cannot reach, a count out of range included, goes to RET on the next edge.
       ``pd`` passes one flip-flop first (S2). On the old RTL and netlists the same gate-level run
       found 3,946 of 4,096 codes failing.
     - The project rows ``seq_codes_synth`` and ``seq_codes_routed`` (every code of the state, count,
       output and ``pd`` flip-flops, every ``settle`` value and two-cycle ``pd`` sequence, in Icarus
       on the kit's cell models); ``seq_bench`` with one-cycle ``pd`` pulses in every state.
   * - R2
     - serious
     - The flow re-synthesized the RTL with hold delay gates, delay buffers on the inputs and a clock
       tree, so the routed netlist (65 cells) was not the one simulated (33), and at 1.0 V ss_cold it
       took ``pd`` one or two edges late.
     - Fixed. ``make all`` runs the flow and converts its routed netlist to the kit's transistor cells
       (``scripts/seq_spice_netlist.sh``), and every whole-macro deck holds that netlist. The kit's
       delay cells are not allowed in the flow, and the input delays of ``pd`` and ``settle`` are
       taken from the ``pd`` flip-flop's clock pin, so no hold repair is needed. The clock tree is
       taken out after CTS, because at 1.0 V sf_cold each kit clock buffer delays the falling edge about
       3 ns more than the rising one and two levels left the flip-flops too short a low phase.
     - ``seq_spice_outputs`` (the routed sequencer alone in transistors at 1.0 V, every corner, against
       the RTL), ``seq_delay_cells``, ``wakeup_time`` on the routed netlist.
   * - R3
     - serious
     - The control accepted on ``ready`` alone, so a read accepted before the precharge had run
       returned the old ``q``, and at 0.9 V ``pre_en`` and ``ready`` rose on one edge. The wake-up
       bench counted only the first correct read.
     - Fixed. ``ready``'s flip-flop takes the registered ``pre_en``, so it rises at the earliest one
       full cycle after the precharge turned on. With the periphery switched off in retention (R14)
       the read bitlines now fall towards 0 V in every retention, so every wake-up run meets the case.
     - The project row ``wakeup_wrong_reads``: every read presented from ``pd`` falling on and accepted
       with ``ready`` at 1 must return the written word, and ``q`` must keep the word read before
       retention until then, at every corner.
   * - R5
     - serious
     - ``.ci/run`` failed on a fresh machine at test collection (matplotlib not installed), left
       ``PDK_ROOT`` unexported, and ran the layout tests under another interpreter than the one whose
       ``klayout.db`` it checked.
     - Fixed. ``.ci/run`` installs pytest, numpy and matplotlib into the ``python3`` on ``PATH``,
       checks every module under it, exports its defaults of ``PDK_ROOT``, ``FLOW_HOME`` and
       ``PYTHON_EXE``, and passes that interpreter to ``make``, which uses it for every Python step.
     - CI in a fresh Python environment with an empty ``HOME`` (README, Running).
   * - R6
     - serious
     - Seven whole-macro runs of 3.03 GiB left 1.9 GB free, so any other process or a smaller machine
       would kill a run.
     - Fixed. ``make check`` takes the job count from the memory available (``scripts/jobs.sh``: 3.5 GB
       a run and one run spare, at most seven), and no more than the cores that it may use, and prints
       the memory, the cores and the count.
     - The count printed in every CI run; ``tests/test_jobs.py``.
   * - R14
     - serious
     - In retention at ff_hot the array took 1.0 nA, but the whole macro took 56.2 uA from ``vdd`` with
       the clock running, nearly all of it leakage of the low-threshold periphery.
     - Fixed. ``sacram_pswitch`` cuts the supply of the control, row decoder, write drivers and column
       periphery (``vddp``) with the header, and pulls it to 0 V. ``hold`` clamps the wordlines,
       column selects and the ``q`` latch inputs low and clears the read and write flip-flops until
       the sequencer's ``run`` rises, a full cycle after the switch closed. The ``q`` latches and
       drivers stay on ``vdd`` with regular-threshold pull-ups, since lvt ones leaked 2.4 uA.
     - The project row ``standby_current`` (whole macro, ``vdd`` and ``vret``, clock running at 25 MHz,
       ff_hot, at most 5 uA), ``retention_data`` after a power-down and a wake-up,
       ``wakeup_wrong_reads``.
   * - S1
     - serious
     - The flow's clock uncertainty applied to hold and ``HOLD_SLACK_MARGIN`` put delay gates into the
       state loop, each some 15 to 21 ns at 1.0 V ss_cold, and a ``pd`` flip-flop left the wake-up no
       spare edge.
     - Fixed. The uncertainty applies to setup only and the hold margin is 0, so no delay cell sits
       between registers. The precharge turns on with the header in WAKE and PRE is no longer a state,
       which wins back the ``pd`` flip-flop's cycle.
     - ``seq_delay_cells``, ``seq_spice_outputs``, ``wakeup_time`` at ss_cold.
   * - S2
     - serious
     - No encoding of the state table is safe against a ``pd`` edge split between flip-flops, and a split
       from ACTIVE to DOWN could give RET with ``ready`` still 1.
     - Fixed. ``pd`` is taken by one flip-flop before it fans out, the encoding is fixed in both
       synthesis runs, and the output and count flip-flops are part of the code in the gate-level run.
     - ``seq_codes_synth``, ``seq_codes_routed``.
   * - S5
     - minor
     - With a ``pd`` flip-flop the datasheet's "the access sampled with ``pd`` = 1 completes, ``ready``
       falls" was false and the ``pd`` search could not pass, and a gate ahead of the control's clock
       buffer would move every setup and hold.
     - Fixed. ``ready`` is registered a cycle after ``pre_en`` inside the sequencer. The control's
       clock is not gated: its buffer is on the switched rail, so no edge reaches the control while the
       periphery is off. The datasheet's Operation and Timing sections and the ``pd`` search's criterion
       (outputs after the edge that follows the ``pd`` flip-flop) follow the new behaviour.
     - ``make characterize`` (``setup_hold_pd``); not in CI.

Review of the always-on landing
-------------------------------

A reviewer read the landed sequencer, power switch, control and wake-up bench, and the CI's cost, and a
second reviewer then read the plan's answer. Their ids are their own, so B1 to B5 below are not the
first review's. A2 is not mended: the cause lies in the kit's flip-flops, and its row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - A1
     - serious
     - The address and data pins entered the switched periphery through transmission gates whose
       pfet bodies sit on ``vddp``. Ten pins held high in retention fed the dead rail 161.7 uA at ff
       1.2 V 70 C and held ``vddp`` at 0.357 V, in a block deck of the control with its switch and
       10 pF on ``vddp``.
     - Fixed. Each address and data pin passes two minimum inverters on ``vddp``, so every pin meets
       the periphery at gates only. ``clk``, ``cen`` and ``wen`` already met it at gates only. The
       same block deck then drew no pin current at ff, tt and ss, with ``vddp`` below 1 mV. The
       buffers add about 0.6 ns to the address and data setup at ss_cold (a delay deck, not the
       setup search).
     - ``standby_current`` with the bus pins low, high and alternate in one retention run, each
       state printed with its pin current, ``vddp`` and flipped cells.
   * - A2
     - serious
     - At 0.95 V the routed sequencer read 132 of 254 edges wrong at ss_cold and 135 at sf_cold, stuck
       in ACTIVE through ``pd``.
     - Not mended. The register of ``pd`` (a ``dfrtp_1``) stops taking a 0, because its master passes
       a 1 through a special nfet and an hvt pfet that sit near threshold at 0 C on slow pfets. Every
       kit flip-flop and latch fails at 0.9 V at ss_cold and sf_cold, and at 0.95 V at sf_cold
       (``python3 -m sacram_tools.cell_floor``), so keeping cells out of the flow cannot mend it. A
       drawn flip-flop with standard-threshold pull-ups is the fix. doc/failures.md has the runs.
     - ``seq_spice_outputs_margin`` at 0.95 V at every corner (in ``signoff/pending``) and the stretch
       row ``seq_spice_outputs_floor`` at 0.9 V. On the kit's plain netlists the lowest working
       supply was 1.0 V at ss_cold and sf_cold; with the cells' layout capacitance 1.0 V fails there
       too (D1).
   * - A3
     - minor
     - The wake-up bench held retention for 360 ns, while the bitlines at ss_cold take microseconds to
       leak to their settled level.
     - Fixed. The judged wake-up starts at the operating point in retention, where every floating
       node of the periphery sits at the level of an endless retention, with the words and the ``q``
       latches set by initial conditions. ``pd`` still falls 1 ns after an edge and a read is
       presented at every edge. A recorded run with 5 us of retention (``wakeup_settle`` in
       ``benches/characterize.toml``) shows the bitlines still falling at ss_cold and passes too.
     - ``wakeup_time`` and ``wakeup_wrong_reads`` at every corner on the new stimulus.
   * - B1
     - serious
     - The pins are bench sources of their own, so the current that A1 injects never shows in
       ``i(vdd)`` or ``i(vret)``.
     - Fixed. The retention checker adds the average current of every pin source to ``vdd`` and
       ``vret``, and prints the highest ``vddp`` in each bus state.
     - ``standby_current`` in each bus state.
   * - B2
     - serious
     - A ``pd`` one setup time before the edge is the best phase, not the worst.
     - Kept as landed: ``pd`` falls 1 ns after an edge, past the flip-flop's hold.
     - ``wakeup_time`` at every corner.
   * - B5
     - serious
     - A clock gated by ``hold`` would see a second edge mid-cycle, and a pending write could land in
       a word the host never addressed.
     - The clock is not gated and meets the periphery at gates only. A second wake-up in the wake-up
       run releases ``hold`` with a write to word 45 on the pins, every other word holding a known
       value, and counts the words changed before an accepting edge, the other words changed after
       it, and a write that never lands.
     - ``wakeup_pending_write`` at every corner.
   * - D1
     - serious
     - Extracted cells: at 1.0 V ss_cold the states step late, and ``settle`` 2 or 3 leaves ACTIVE
       with ``pd`` low; at sf_cold ``pd`` = 1 is missed.
     - Partly: state decode kept whole; wake-up 173.1 ns.
     - ``wakeup_time``, ``seq_wake_active``, ``seq_spice_outputs``.

The rows on CI are:

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - A4
     - serious
     - CI took 64.7 minutes on eight cores and about 5.3 CPU-hours, so a machine of the same kind with
       two cores would need more than 2.6 hours against the landing's 120 minutes. ``scripts/jobs.sh``
       set the job count from memory alone.
     - Partly fixed. The job count is the smaller of what memory allows and the cores. Every
       whole-macro bench was profiled at tt, and each bench got the shortest run that still shows its
       row: the sample benches with fewer points, the sequencer bench at a 0.5 ns step limit instead
       of 0.2 ns, the access and model decks with their words preloaded and short reset cycles, the
       checkerboard and the address walk with 1 ns edges and a 10 ns step limit, and the wake-up with
       half its initial conditions, each shown on a paired run. A clocked cycle of the whole macro
       still takes about 75 time points and five Newton iterations, and every solver setting that cut
       it moved the read path's timing or read a wrong bit. CI on two cores took 150.5 minutes
       (commit 9044c0c), and the CI run of commit 1b38df4 on seven cores took 28,589 s of CPU, which
       is at least 238 minutes on two. The item stands in ``signoff/pending``.
     - ``tests/test_jobs.py``; the paired runs and the two-core CI run in README, Cost.
   * - B3
     - minor
     - ``scripts/jobs.sh`` keeps a whole run's memory spare, so a two-core machine with little memory
       would run one job or none.
     - Fixed. The script also reads a cgroup memory limit where one is set, and takes the smaller of
       the memory's count and the cores. Every machine of this kind has at least 24 GiB, so two jobs
       fit there.
     - ``tests/test_jobs.py`` (2 cores and 24 GB give 2, 8 cores and 10 GB give 1, a cgroup limit of
       8 GiB gives 1, a missing or garbled meminfo fails, one core under ``taskset`` gives 1).
   * - B4
     - serious
     - A target of 2.5 CPU-hours is below what the specification fixes: the checkerboard's 144
       accesses at six runs and the address walk's 128 took 139 of the 320 CPU-minutes, and the
       sample benches' 3,100 runs 83.
     - Taken as the plan. The binding target is the wall time on two cores, and the cost of each
       cycle was profiled (README, Cost). Each cycle takes 75 to 100 time points and about five
       Newton iterations a point, and each iteration loads some 5,000 transistors in 11 to 12 ms.
       Neither count could be cut without moving a figure, so the checkerboard and the address walk
       cost what they did.
     - The profile and the two-core CI run in README, Cost.
