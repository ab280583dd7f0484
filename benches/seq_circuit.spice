* NETLIST
.include $ROOT/build/sacram_seq.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvret vret 0 {vret}

* DRIVERS
* Every input comes from a kit buffer on vdd, as from the system's own registers, so its edge
* and source impedance follow the corner.
xdclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xdrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdpd pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xdset1 settle1_source 0 0 vdd vdd settle1 sky130_fd_sc_hd__buf_2
xdset0 settle0_source 0 0 vdd vdd settle0 sky130_fd_sc_hd__buf_2

xseq clk rst_n pd settle1 settle0 arr_on pre_en ready run vdd 0 sacram_seq

* LOADS
* Wires of 20 um as in the macro, the header on arr_on and the control's input gates on pre_en
* and ready. ready is also a pin of the macro, loaded as the q pins are. The switched periphery's
* reset input on run is taken as four minimum gates and 40 um of wire.
xheader arr_on vdd vret vdda 0 sacram_header
carray vdda 0 2p $ stand-in for the array
rarray vdda 0 1meg $ stand-in for the array leak
cw_arr_on arr_on 0 4f
cw_pre_en pre_en 0 4f
cw_ready ready 0 4f
cw_run run 0 8f

xprena pre_a pre_en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xprepa pre_a pre_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwprena wpre_a pre_en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xwprepa wpre_a pre_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26

xrbin ready_n ready 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrbip ready_n ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
cready_pin ready 0 20f
xready_pin ready 0 0 vdd vdd ready_load sky130_fd_sc_hd__inv_1

xrun3 run 0 0 vdd vdd run_load3 sky130_fd_sc_hd__inv_1
xrun2 run 0 0 vdd vdd run_load2 sky130_fd_sc_hd__inv_1
xrun1 run 0 0 vdd vdd run_load1 sky130_fd_sc_hd__inv_1
xrun0 run 0 0 vdd vdd run_load0 sky130_fd_sc_hd__inv_1

.save v(clk) v(pd) v(rst_n) v(arr_on) v(pre_en) v(ready) v(run)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata seq.txt v(clk) v(pd) v(rst_n) v(arr_on) v(pre_en) v(ready) v(run)
.endc
