* NETLISTS
.include $ROOT/build/sacram_seq.spice
.include $ROOT/spice/sacram_core.spice
.include $ROOT/spice/sacram.spice

* SUPPLIES
vdd vdd 0 {vdd}
vret vret 0 {vret}
vbench vbench 0 {vdd}

* MACRO
xdut clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 pd settle1 settle0 rst_n ready vdd vret 0 sacram

* OUTPUT LOADS, 20 fF AND ONE GATE EACH
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f
xload3 q3 0 0 vbench vbench q3_load sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vbench vbench q2_load sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vbench vbench q1_load sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vbench vbench q0_load sky130_fd_sc_hd__inv_1

.option klu bypass=1
