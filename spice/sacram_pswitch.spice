.subckt sacram_pswitch arr_on run vdd vddp hold vss

* SWITCH
* Three fingers of 100 um at 0.17 um. At 0.15 um the pair leaked 0.72 uA at ff_hot with the rail
* at 0 V, all but 0.15 uA of the macro's standby with the clock stopped; 0.17 um leaks 40 times
* less a micron, and the third finger keeps the on-resistance at ss_cold 1.0 V (146 against 159 ohm).
xswitcha vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 ad=29 as=29 pd=200.58 ps=200.58 $ see above
xswitchb vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 ad=29 as=29 pd=200.58 ps=200.58 $ see above
xswitchc vddp gate vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.17 ad=29 as=29 pd=200.58 ps=200.58 $ see above

* DISCHARGE
* Pulls the dead rail to vss in retention, so the periphery sits at a defined 0 V and the
* off switch's leakage is the only current it takes. The rail carries some 10 pF, so this takes
* about a microsecond; a wider device would only add crossover current while the switch closes.
xdis vddp gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ see above

* SWITCH DRIVER
* A minimum pull-down lets the switch gate fall over about 15 ns at ss_cold, which holds the rush
* into the periphery's capacitance to 0.45 mA there and 2.6 mA at ff_hot. The rail is still up long
* before run rises.
xgn gate arr_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turn-on edge
xgp gate arr_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate off edge

* HOLD
* hold is high while run is low: the periphery is held in its idle state until the sequencer
* releases it, a full cycle after the switch has closed.
xhn hold run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 45 clamp gates and 120 um of wire
xhp hold run vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 45 clamp gates and 120 um of wire

.ends
