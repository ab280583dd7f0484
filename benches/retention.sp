sacram retention current at 0.7 V, clock running and stopped, then a wake-up
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/retention.spice
.save v(clk) v(pd) v(ready) v(vret) i(vdd) i(vret) @m.xdut.xheader.xactive.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
run

* Every simulated point, so the currents are integrated exactly as solved
let active = @m.xdut.xheader.xactive.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(clk) v(pd) v(ready) v(vret) v(xdut.vdda) i(vdd) i(vret) active

linearize
wrdata cells.txt all
.endc
.end
