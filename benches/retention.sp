sacram retention current at 0.7 V
.include $ROOT/benches/macro.spice
.include $ROOT/benches/stim/retention.spice
.save i(vret) @m.xdut.xheader.xactive.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
run

* Retention from 720 ns; the average runs over the last 31 whole clock cycles
meas tran retain_amps avg i(vret) from=2400n to=3640n
meas tran active_amps avg @m.xdut.xheader.xactive.msky130_fd_pr__pfet_01v8[id] from=2400n to=3640n
meas tran vdda_volts avg v(xdut.vdda) from=2400n to=3640n
* The kit gives device currents without sign: the off active switch can only feed vdda here
let array = (abs(active_amps) - retain_amps) * 1e6
let vdda = vdda_volts * 1000
echo "array_ua = $&array"
echo "vdda_mv = $&vdda"

linearize
set wr_singlescale
set wr_vecnames
wrdata cells.txt all
.endc
.end
