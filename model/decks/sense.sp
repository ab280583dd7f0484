model stage 3: sense enable to q

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CLOCK AND CONTROL
* Idle edge at 15 ns, then reads of word 0 at 30, 60 and 90 ns that return 0101, 1010 and 0101.
vclk clk_s 0 pwl(0 0 15n 0 15.15n {vdd} 22n {vdd} 22.15n 0 30n 0 30.15n {vdd} 45n {vdd} 45.15n 0
+ 60n 0 60.15n {vdd} 75n {vdd} 75.15n 0 90n 0 90.15n {vdd} 105n {vdd} 105.15n 0)
rclk clk_s clk 1k
vcen cen_s 0 pwl(0 {vdd} 22.5n {vdd} 22.65n 0)
rcen cen_s cen 1k
vwen wen_s 0 {vdd}
rwen wen_s wen 1k
vready ready_s 0 pwl(0 0 5n 0 5.15n {vdd})
rready ready_s ready 1k
vpre_en pre_en_s 0 pwl(0 0 5n 0 5.15n {vdd})
rpre_en pre_en_s pre_en 1k
vlow low 0 0
ra5 low a5 1k
ra4 low a4 1k
ra3 low a3 1k
ra2 low a2 1k
ra1 low a1 1k
ra0 low a0 1k
rd3 low d3 1k
rd2 low d2 1k
rd1 low d1 1k
rd0 low d0 1k

* REPLICA STAND-IN
* sae_rep rises when the wordline, replica and inverter stages put it, at the slope of the real replica.
vsae_rep sae_rep_s 0 pwl(@SAE_PWL@)
rsae_rep sae_rep_s sae_rep 100

* BITLINES OF COLUMNS 0, 4, 8 AND 12
* One side of each column falls at the cell's rate from the time rrwl is up, and both return to
* vdd before the next edge. fall_a falls in the reads of 0101, fall_b in the read of 1010.
vfall_a fall_a 0 pwl(@FALL_A@)
vfall_b fall_b 0 pwl(@FALL_B@)
rrbl0 fall_b rbl0 1k
rrblb0 fall_a rblb0 1k
rrbl4 fall_a rbl4 1k
rrblb4 fall_b rblb4 1k
rrbl8 fall_b rbl8 1k
rrblb8 fall_a rblb8 1k
rrbl12 fall_a rbl12 1k
rrblb12 fall_b rblb12 1k
crbl0 rbl0 0 25f
crblb0 rblb0 0 25f
crbl4 rbl4 0 25f
crblb4 rblb4 0 25f
crbl8 rbl8 0 25f
crblb8 rblb8 0 25f
crbl12 rbl12 0 25f
crblb12 rblb12 0 25f

* CONTROL AND SENSE AMPLIFIERS
xctrl clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready pre_en sae_rep
+ 0 0 0 set12 0 0 0 set8 0 0 0 set4 0 0 0 set0
+ 0 0 0 reset12 0 0 0 reset8 0 0 0 reset4 0 0 0 reset0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 0 vdd vdd 0 sacram_ctrl
xsense0 sae0 rbl0 rblb0 set0 reset0 vdd 0 sacram_sense
xsense4 sae0 rbl4 rblb4 set4 reset4 vdd 0 sacram_sense
xsense8 sae0 rbl8 rblb8 set8 reset8 vdd 0 sacram_sense
xsense12 sae0 rbl12 rblb12 set12 reset12 vdd 0 sacram_sense

* WIRE AND GATE LOADS
cw_sae0 sae0 0 20.5f
csae1 sae1 0 20.5f
csae2 sae2 0 20.5f
csae3 sae3 0 20.5f
cpre pre_n 0 120f
cwpre wpre_n 0 20.5f
ccws0 cws0 0 157f
ccws1 cws1 0 157f
ccws2 cws2 0 157f
ccws3 cws3 0 157f
crden rden 0 22.8f
cwren wren 0 22.8f
cw_set0 set0 0 2.64f
cw_reset0 reset0 0 2.64f
cw_set4 set4 0 7.76f
cw_reset4 reset4 0 7.76f
cw_set8 set8 0 12.88f
cw_reset8 reset8 0 12.88f
cw_set12 set12 0 18f
cw_reset12 reset12 0 18f

* OUTPUT LOADS, 20 fF AND ONE GATE EACH
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f
xload3 q3 0 0 vbench vbench q3_load sky130_fd_sc_hd__inv_1
xload2 q2 0 0 vbench vbench q2_load sky130_fd_sc_hd__inv_1
xload1 q1 0 0 vbench vbench q1_load sky130_fd_sc_hd__inv_1
xload0 q0 0 0 vbench vbench q0_load sky130_fd_sc_hd__inv_1

.option klu
.control
set num_threads=1
save v(clk) v(sae_rep) v(q3) v(q2) v(q1) v(q0)
tran 50p 120n
linearize
set wr_singlescale
set wr_vecnames
wrdata sense.txt v(clk) v(sae_rep) v(q3) v(q2) v(q1) v(q0)
.endc
.end
