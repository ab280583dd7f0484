sacram wake-up from retention at 25 MHz
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/wakeup.spice

* Bypass off. With it on, the run at tt moved the q latch of bit 1 to its other state within one
* 1.2 ns step while the periphery's rail rose, with the latch's set and reset both held at 0.01 V,
* which no device drives; with it off the latch holds.
.option bypass=0
.save v(clk) v(pd) v(ready) v(q3) v(q2) v(q1) v(q0)
.save @m.xdut.xpsw.xswitcha.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpsw.xswitchb.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpsw.xswitchc.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
run

* Cells and floating nodes at every solved point, before any scalar joins the plot
set wr_singlescale
set wr_vecnames
wrdata cells.txt all

* Rush into the periphery: peak current of the three switch fingers, over both wake-ups of the run
let rush = abs(@m.xdut.xpsw.xswitcha.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xpsw.xswitchb.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xpsw.xswitchc.msky130_fd_pr__pfet_01v8[id])
meas tran rush_amps max rush from=10n
let rush_ma = rush_amps * 1000
echo "rush_ma = $&rush_ma"
wrdata q.txt v(pd) v(clk) v(ready) v(q3) v(q2) v(q1) v(q0)
.endc
.end
