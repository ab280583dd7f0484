sacram wake-up from retention at 25 MHz
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/wakeup.spice
.save v(clk) v(pd) v(ready) v(q3) v(q2) v(q1) v(q0)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata q.txt v(pd) v(clk) v(ready) v(q3) v(q2) v(q1) v(q0)
.endc
.end
