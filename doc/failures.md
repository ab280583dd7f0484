# Design failures

## Tie cell in the synthesized sequencer

The second reset synchronizer stage took a constant 1 on its D input, so synthesis needed a tie cell and the SPICE writer refused the netlist ("pin D is tied to the constant 1"). The first stage now samples `rst_n` itself. It is low whenever the stage is held in reset and high otherwise, so the behaviour is unchanged and the netlist carries no constant. The writer still fails on any constant, so a tie cell can never be left dangling.

## Reset test blind to power-up

The first testbench initialised `rst_n` to 0 in its declaration. Icarus saw no falling edge at time zero, the asynchronous reset never fired, and the outputs stayed unknown (three unknown outputs). The testbench now leaves `rst_n` unknown until 1 ns and then drives it low before the first clock edge, which is the case the reset test is meant to cover.

## Unsigned switch currents in the header bench

The first overlap figure used the sign of the switch device currents to find the current from `vdd` to `vret`. The kit's MOS models report a positive drain current in both directions once source and drain swap, so the figure read zero whatever the drivers did. The bench now takes the magnitude of each switch current and gets the direction from `v(vdda)` against `v(vret)`. With the break-before-make interlock removed from a copy of the header, the entry figure at tt rose from 0.0002 uA to 0.058 uA, so the measurement does see an overlap.
