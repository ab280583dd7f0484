.subckt sacram_header arr_on vdd vret vdda vss

* SWITCHES
xactive vdda gate_active vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1.3 kohm at ss_cold 1.0 V for wake within half a cycle; l=0.2 holds off leak under 1 nA at ff_hot
xretain vdda gate_retain vret vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: conducts with 0.7 V of gate drive at sf_cold

* INPUT INVERTER
xpin arr_off arr_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnin arr_off arr_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* ACTIVE GATE DRIVER
* The active switch turns on only once the retention gate has reached vdd, and the retention
* switch only once the active gate has, so the two never conduct together.
xpa1 gate_active arr_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF switch gate in about 2 ns at ss_cold
xpa2 gate_active retain_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xpa1
xna1 gate_active arr_on active_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ series pair sets the turn-on edge
xna2 active_mid retain_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ as xna1

* RETENTION GATE DRIVER
xpr1 gate_retain arr_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 fF switch gate
xpr2 gate_retain active_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpr1
xnr1 gate_retain arr_off retain_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ minimum
xnr2 retain_mid active_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ minimum

* GATE SENSE BUFFERS
* Each driver waits for the other switch gate itself, through two inverters that add margin.
xps1 retain_sense gate_retain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xns1 retain_sense gate_retain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xps2 retain_off retain_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xns2 retain_off retain_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xps3 active_sense gate_active vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xns3 active_sense gate_active vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xps4 active_off active_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xns4 active_off active_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends
