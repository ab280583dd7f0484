sacram supply current, alternating writes and reads at 10 MHz
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/supply.spice
.save v(clk) v(q3) v(q2) v(q1) v(q0) i(vdd) i(vret)

.control
set num_threads=1
run

* The window is the twelve access cycles, from the first access edge to the edge after the last
meas tran vdd_amps avg i(vdd) from=1100n to=2300n
meas tran vret_amps avg i(vret) from=1100n to=2300n
let idd = -(vdd_amps + vret_amps) * 1e6
echo "idd_ua = $&idd"

set wr_singlescale
set wr_vecnames
wrdata q.txt v(clk) v(q3) v(q2) v(q1) v(q0)
.endc
.end
