* Q AND CLOCK FOR THE READBACK CHECK
.save v(clk) v(ready) v(q3) v(q2) v(q1) v(q0)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata q.txt v(clk) v(q3) v(q2) v(q1) v(q0)
.endc
