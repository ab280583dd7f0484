sacram retention current at 0.7 V in three bus states, clock running and stopped, then a wake-up
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/retention.spice
.save v(clk) v(pd) v(ready) v(vret) i(vdd) i(vret) @m.xdut.xheader.xactive.msky130_fd_pr__pfet_01v8[id]
* Pin sources and levels, since a pin's current reaches the macro without passing vdd
.save v(xdut.vddp) v(cen) v(wen) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(d3) v(d2) v(d1) v(d0)
.save i(vclk) i(vcen) i(vwen) i(va5) i(va4) i(va3) i(va2) i(va1) i(va0) i(vd3) i(vd2) i(vd1) i(vd0) i(vpd) i(vsettle1) i(vsettle0) i(vrst_n)

.control
set num_threads=1
run

* Every simulated point, so the currents are integrated exactly as solved
let active = @m.xdut.xheader.xactive.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata supply.txt v(clk) v(pd) v(ready) v(vret) v(xdut.vdda) i(vdd) i(vret) active v(xdut.vddp)
+ v(cen) v(wen) v(a5) v(a4) v(a3) v(a2) v(a1) v(a0) v(d3) v(d2) v(d1) v(d0)
+ i(vclk) i(vcen) i(vwen) i(va5) i(va4) i(va3) i(va2) i(va1) i(va0) i(vd3) i(vd2) i(vd1) i(vd0) i(vpd) i(vsettle1) i(vsettle0) i(vrst_n)

linearize
wrdata cells.txt all
.endc
.end
