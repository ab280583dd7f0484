.subckt sacram_precharge pre_n wpre_n rbl rblb wbl wblb vdd vss

* READ BITLINES
xpre_rbl rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 fF back to vdd within 1 ns at sf_cold
xpre_rblb rblb pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 fF back to vdd within 1 ns at sf_cold
xequ rbl pre_n rblb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ removes the residual split only

* WRITE BITLINES
xpre_wbl wbl wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full swing back before cws falls
xpre_wblb wblb wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full swing back before cws falls

.ends
