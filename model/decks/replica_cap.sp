model stage 2: replica bitline capacitance

* SUPPLIES
vdd vdd 0 {vdd}

* REPLICA, WORDLINE OFF
* The precharge lets go at 2 ns and a 10 uA sink then discharges the bitline alone.
vrrwl rrwl 0 0
vpre pre_n_s 0 pwl(0 0 2n 0 2.15n {vdd})
rpre pre_n_s pre_n 1k
itest xrep.rbl_rep 0 pwl(0 0 2.2n 0 2.25n 10u)
xrep rrwl pre_n sae_rep vdd 0 sacram_replica
csae sae_rep 0 3f

.control
set num_threads=1
save v(xrep.rbl_rep) v(sae_rep)
tran 2p 8n 0 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata replica_cap.txt v(xrep.rbl_rep) v(sae_rep)
.endc
.end
