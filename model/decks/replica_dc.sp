model stage 2: replica trip point and read current

* SUPPLIES
vdd vdd 0 {vdd}

* REPLICA, WORDLINE ON, PRECHARGE OFF
* The bitline inside the replica is forced from the bench through its hierarchical name.
vrrwl rrwl 0 {vdd}
vpre pre_n 0 {vdd}
vforce xrep.rbl_rep 0 {vdd}
xrep rrwl pre_n sae_rep vdd 0 sacram_replica
csae sae_rep 0 3f

.control
set num_threads=1
dc vforce 0 @VDD@ 0.001
let half = @VDD@ / 2
let trip_v = -1
meas dc trip_v when v(sae_rep)=half fall=1
let current = -i(vforce)
let replica_ua = current[length(current) - 1] * 1e6
echo "replica_trip_v = $&trip_v"
echo "replica_ua = $&replica_ua"
.endc
.end
