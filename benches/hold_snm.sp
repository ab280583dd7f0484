hold_snm: butterfly of one cell at vret
* Each storage node is forced in turn through a 1 ohm resistor while the other
* one is parked at 1e15 ohm, so both curves come from the same instance.

vret vret 0 {vret}
xdut vss vss vss vret vret vret vret vret vss sacram_cell
vss vss 0 0

* FORCING SOURCES
vforce_q force_q 0 0
vforce_qb force_qb 0 0
rforce_q force_q xdut.q 1e15
rforce_qb force_qb xdut.qb 1e15

.control
set num_threads=1
save v(xdut.q) v(xdut.qb)

* Under signoff's HSPICE compatibility each sweep point is a full operating point, about 18
* iterations, so the step is 5 mV. Against 2 mV it lowered the mean SNM of 200 seeds at tt by 0.3 mV.
alter rforce_q 1
dc vforce_q 0 0.7 0.005
alter rforce_q 1e15
alter rforce_qb 1
dc vforce_qb 0 0.7 0.005

wrdata butterfly.txt dc1.v(xdut.q) dc1.v(xdut.qb) dc2.v(xdut.q) dc2.v(xdut.qb)
.endc
.end
