.subckt sacram_cell rwl wwl cws rbl rblb wbl wblb vdda vss

* STORAGE INVERTERS
* Hold SNM at 0.7 V, sf_cold, sets the ratio and q carries the gate area that dwarfs m
xpu_q q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long L: ff_hot leak, weak against the write stack
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long narrow: trip point up at sf_cold, gate cap on qb
xpu_qb qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long L: ff_hot leak, weak against the write stack
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long narrow: trip point up at sf_cold, gate cap on q

* WRITE STACKS
xwr_q q wwl m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ smallest modelled: m stays small for half-select
xwc_q m cws wbl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ smallest modelled, stack leaks 24 pA at ff_hot
xwr_qb qb wwl mb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ smallest modelled: mb stays small for half-select
xwc_qb mb cws wblb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ smallest modelled, stack leaks 24 pA at ff_hot

* READ STACKS
xra rbl rwl r vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ 7.5 uA at ss_cold, small drain load on rbl
xrd r qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ above minimum L for leakage
xrab rblb rwl rb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ 7.5 uA at ss_cold, small drain load on rblb
xrdb rb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ above minimum L for leakage

.ends
