sacram energy of idle cycles, writes and reads at 25 MHz
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/energy.spice
.save v(clk) v(q3) v(q2) v(q1) v(q0) i(vdd) i(vret)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata q.txt v(clk) v(q3) v(q2) v(q1) v(q0) i(vdd) i(vret)
.endc
.end
