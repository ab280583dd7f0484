trip: transfer curve of one cell inverter at vret

vret vret 0 {vret}
vin in 0 0
xpu out in vret vret sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
dc vin 0 0.7 0.001
let gap = v(out) - v(in)
meas dc trip when gap=0 fall=1
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* Two copies of this inverter make the butterfly that the SNM reader takes.
wrdata butterfly.txt v(in) v(out) v(out) v(in)
.endc
.end
