model stage 2: replica bitline capacitance and trip inverter delay

* SUPPLIES
vdd vdd 0 {vdd}

* TWO REPLICAS, WORDLINE OFF
* The precharge lets go at 2 ns. A 10 uA sink then discharges the first bitline, which gives
* its capacitance, and a sink equal to the replica current discharges the second one at the
* real slope, which times the trip inverter.
vrrwl rrwl 0 0
vpre pre_n_s 0 pwl(0 0 2n 0 2.15n {vdd})
rpre pre_n_s pre_n 1k
itest xcap.rbl_rep 0 pwl(0 0 2.2n 0 2.21n 10u)
ireal xtrip.rbl_rep 0 pwl(0 0 2.2n 0 2.21n @SINK_UA@u)
xcap rrwl pre_n sae_cap vdd 0 sacram_replica
xtrip rrwl pre_n sae_rep vdd 0 sacram_replica

* SAE_REP LOAD
* Gates of the sense window input in the control.
xload_n sae_rep_x sae_rep 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xload_p sae_rep_x sae_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
csae_cap sae_cap 0 3f

.control
set num_threads=1
save v(xcap.rbl_rep) v(xtrip.rbl_rep) v(sae_rep)
tran 2p 8n 0 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata replica_cap.txt v(xcap.rbl_rep) v(xtrip.rbl_rep) v(sae_rep)
.endc
.end
