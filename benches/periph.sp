sacram periphery: control, row decoder and write drivers at 25 MHz

.param rin=1k tedge=150p split=0.1

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Rising edges at 20 ns and every 40 ns after.
vclk clk_s 0 pulse(0 {vdd} 20n {tedge} {tedge} 19.85n 40n)
rclk clk_s clk {rin}

* CONTROL INPUTS
* 60 ns: read while ready is low, ignored
* 100 ns: read row 0, column 0 (q = 0101)
* 140 ns: write 1010 to row 5, column 2
* 180 ns: read row 9, column 1 (q = 1010)
* 220 ns: read while ready is low, ignored
* 260 ns: write 0101 while ready is low, ignored
vcen cen_s 0 pwl(0 {vdd} 40n {vdd} {40n+tedge} 0)
vwen wen_s 0 pwl(0 {vdd} 120n {vdd} {120n+tedge} 0 160n 0 {160n+tedge} {vdd} 240n {vdd} {240n+tedge} 0)
vready ready_s 0 pwl(0 0 80n 0 {80n+tedge} {vdd} 200n {vdd} {200n+tedge} 0)
vpre_en pre_en_s 0 pwl(0 0 40n 0 {40n+tedge} {vdd})
rcen cen_s cen {rin}
rwen wen_s wen {rin}
rready ready_s ready {rin}
rpre_en pre_en_s pre_en {rin}

* ADDRESS AND DATA
va5 a5_s 0 pwl(0 0 160n 0 {160n+tedge} {vdd} 240n {vdd} {240n+tedge} 0)
va4 a4_s 0 pwl(0 0 120n 0 {120n+tedge} {vdd} 160n {vdd} {160n+tedge} 0 240n 0 {240n+tedge} {vdd})
va3 a3_s 0 0
va2 a2_s 0 pwl(0 0 120n 0 {120n+tedge} {vdd})
va1 a1_s 0 pwl(0 0 120n 0 {120n+tedge} {vdd} 160n {vdd} {160n+tedge} 0 240n 0 {240n+tedge} {vdd})
va0 a0_s 0 pwl(0 0 160n 0 {160n+tedge} {vdd} 240n {vdd} {240n+tedge} 0)
vd3 d3_s 0 pwl(0 0 120n 0 {120n+tedge} {vdd} 240n {vdd} {240n+tedge} 0)
vd2 d2_s 0 pwl(0 0 240n 0 {240n+tedge} {vdd})
vd1 d1_s 0 pwl(0 0 120n 0 {120n+tedge} {vdd} 240n {vdd} {240n+tedge} 0)
vd0 d0_s 0 pwl(0 0 240n 0 {240n+tedge} {vdd})
ra5 a5_s a5 {rin}
ra4 a4_s a4 {rin}
ra3 a3_s a3 {rin}
ra2 a2_s a2 {rin}
ra1 a1_s a1 {rin}
ra0 a0_s a0 {rin}
rd3 d3_s d3 {rin}
rd2 d2_s d2 {rin}
rd1 d1_s d1 {rin}
rd0 d0_s d0 {rin}

* SENSE AMPLIFIERS
* Column 4b+k. Column 0 holds 0101 throughout, column 1 holds 1010 until 210 ns, and every other
* column holds the word that a wrong column select would show. Each pair of read bitlines is held
* split apart, and the amplifiers give the control their set and reset rails as in the macro.
vrbl0 rbl0_s 0 {vdd}
vrblb0 rblb0_s 0 {vdd - split}
vrbl1 rbl1_s 0 pwl(0 {vdd - split} 210n {vdd - split} {210n+tedge} {vdd})
vrblb1 rblb1_s 0 pwl(0 {vdd} 210n {vdd} {210n+tedge} {vdd - split})
vrbl2 rbl2_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrblb2 rblb2_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrbl3 rbl3_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrblb3 rblb3_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrbl4 rbl4_s 0 {vdd - split}
vrblb4 rblb4_s 0 {vdd}
vrbl5 rbl5_s 0 pwl(0 {vdd} 210n {vdd} {210n+tedge} {vdd - split})
vrblb5 rblb5_s 0 pwl(0 {vdd - split} 210n {vdd - split} {210n+tedge} {vdd})
vrbl6 rbl6_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrblb6 rblb6_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrbl7 rbl7_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrblb7 rblb7_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrbl8 rbl8_s 0 {vdd}
vrblb8 rblb8_s 0 {vdd - split}
vrbl9 rbl9_s 0 pwl(0 {vdd - split} 210n {vdd - split} {210n+tedge} {vdd})
vrblb9 rblb9_s 0 pwl(0 {vdd} 210n {vdd} {210n+tedge} {vdd - split})
vrbl10 rbl10_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrblb10 rblb10_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrbl11 rbl11_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrblb11 rblb11_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrbl12 rbl12_s 0 {vdd - split}
vrblb12 rblb12_s 0 {vdd}
vrbl13 rbl13_s 0 pwl(0 {vdd} 210n {vdd} {210n+tedge} {vdd - split})
vrblb13 rblb13_s 0 pwl(0 {vdd - split} 210n {vdd - split} {210n+tedge} {vdd})
vrbl14 rbl14_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrblb14 rblb14_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
vrbl15 rbl15_s 0 pwl(0 {vdd} 160n {vdd} {160n+tedge} {vdd - split})
vrblb15 rblb15_s 0 pwl(0 {vdd - split} 160n {vdd - split} {160n+tedge} {vdd})
rrbl0 rbl0_s rbl0 {rin}
rrblb0 rblb0_s rblb0 {rin}
rrbl1 rbl1_s rbl1 {rin}
rrblb1 rblb1_s rblb1 {rin}
rrbl2 rbl2_s rbl2 {rin}
rrblb2 rblb2_s rblb2 {rin}
rrbl3 rbl3_s rbl3 {rin}
rrblb3 rblb3_s rblb3 {rin}
rrbl4 rbl4_s rbl4 {rin}
rrblb4 rblb4_s rblb4 {rin}
rrbl5 rbl5_s rbl5 {rin}
rrblb5 rblb5_s rblb5 {rin}
rrbl6 rbl6_s rbl6 {rin}
rrblb6 rblb6_s rblb6 {rin}
rrbl7 rbl7_s rbl7 {rin}
rrblb7 rblb7_s rblb7 {rin}
rrbl8 rbl8_s rbl8 {rin}
rrblb8 rblb8_s rblb8 {rin}
rrbl9 rbl9_s rbl9 {rin}
rrblb9 rblb9_s rblb9 {rin}
rrbl10 rbl10_s rbl10 {rin}
rrblb10 rblb10_s rblb10 {rin}
rrbl11 rbl11_s rbl11 {rin}
rrblb11 rblb11_s rblb11 {rin}
rrbl12 rbl12_s rbl12 {rin}
rrblb12 rblb12_s rblb12 {rin}
rrbl13 rbl13_s rbl13 {rin}
rrblb13 rblb13_s rblb13 {rin}
rrbl14 rbl14_s rbl14 {rin}
rrblb14 rblb14_s rblb14 {rin}
rrbl15 rbl15_s rbl15 {rin}
rrblb15 rblb15_s rblb15 {rin}
xsense0 sae0 rbl0 rblb0 set0 reset0 vdd vss sacram_sense
xsense1 sae1 rbl1 rblb1 set1 reset1 vdd vss sacram_sense
xsense2 sae2 rbl2 rblb2 set2 reset2 vdd vss sacram_sense
xsense3 sae3 rbl3 rblb3 set3 reset3 vdd vss sacram_sense
xsense4 sae0 rbl4 rblb4 set4 reset4 vdd vss sacram_sense
xsense5 sae1 rbl5 rblb5 set5 reset5 vdd vss sacram_sense
xsense6 sae2 rbl6 rblb6 set6 reset6 vdd vss sacram_sense
xsense7 sae3 rbl7 rblb7 set7 reset7 vdd vss sacram_sense
xsense8 sae0 rbl8 rblb8 set8 reset8 vdd vss sacram_sense
xsense9 sae1 rbl9 rblb9 set9 reset9 vdd vss sacram_sense
xsense10 sae2 rbl10 rblb10 set10 reset10 vdd vss sacram_sense
xsense11 sae3 rbl11 rblb11 set11 reset11 vdd vss sacram_sense
xsense12 sae0 rbl12 rblb12 set12 reset12 vdd vss sacram_sense
xsense13 sae1 rbl13 rblb13 set13 reset13 vdd vss sacram_sense
xsense14 sae2 rbl14 rblb14 set14 reset14 vdd vss sacram_sense
xsense15 sae3 rbl15 rblb15 set15 reset15 vdd vss sacram_sense

* DEVICES UNDER TEST
xctrl clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready pre_en sae_rep
+ set15 set14 set13 set12 set11 set10 set9 set8 set7 set6 set5 set4 set3 set2 set1 set0
+ reset15 reset14 reset13 reset12 reset11 reset10 reset9 reset8 reset7 reset6 reset5 reset4 reset3 reset2 reset1 reset0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 vss vdd vdd vss sacram_ctrl
xrow ra3 ra2 ra1 ra0 rden wren
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl vss vdd vss sacram_rowdec
xw3 wdrv wd3 cws3 cws2 cws1 cws0 wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 vdd vss sacram_write
xw2 wdrv wd2 cws3 cws2 cws1 cws0 wbl11 wbl10 wbl9 wbl8 wblb11 wblb10 wblb9 wblb8 vdd vss sacram_write
xw1 wdrv wd1 cws3 cws2 cws1 cws0 wbl7 wbl6 wbl5 wbl4 wblb7 wblb6 wblb5 wblb4 vdd vss sacram_write
xw0 wdrv wd0 cws3 cws2 cws1 cws0 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 vdd vss sacram_write

* BENCH STAND-IN FOR THE REPLICA COLUMN
* A precharged node discharged while rrwl is high, sized to raise sae_rep about 3 ns after rrwl.
xrep_pre rep pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_dis rep rrwl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
crep rep 0 28f
xrep_in sae_rep rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrep_ip sae_rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1

* WORDLINE LOADS
* 16 cells a line: 1.5 fF of gates and 0.75 fF of wire each
crwl0 rwl0 0 36f
crwl1 rwl1 0 36f
crwl2 rwl2 0 36f
crwl3 rwl3 0 36f
crwl4 rwl4 0 36f
crwl5 rwl5 0 36f
crwl6 rwl6 0 36f
crwl7 rwl7 0 36f
crwl8 rwl8 0 36f
crwl9 rwl9 0 36f
crwl10 rwl10 0 36f
crwl11 rwl11 0 36f
crwl12 rwl12 0 36f
crwl13 rwl13 0 36f
crwl14 rwl14 0 36f
crwl15 rwl15 0 36f
cwwl0 wwl0 0 36f
cwwl1 wwl1 0 36f
cwwl2 wwl2 0 36f
cwwl3 wwl3 0 36f
cwwl4 wwl4 0 36f
cwwl5 wwl5 0 36f
cwwl6 wwl6 0 36f
cwwl7 wwl7 0 36f
cwwl8 wwl8 0 36f
cwwl9 wwl9 0 36f
cwwl10 wwl10 0 36f
cwwl11 wwl11 0 36f
cwwl12 wwl12 0 36f
cwwl13 wwl13 0 36f
cwwl14 wwl14 0 36f
cwwl15 wwl15 0 36f
crrwl rrwl 0 36f

* COLUMN LOADS
* pre_n: 16 columns of three precharge gates and the replica's, 85 um of wire
* cws: 64 cells of two write gates, 340 um of wire
* sae: four sense amplifiers and 85 um of wire, on top of the amplifiers placed above
cpre pre_n 0 120f
cwpre wpre_n 0 13f
ccws0 cws0 0 147f
ccws1 cws1 0 147f
ccws2 cws2 0 147f
ccws3 cws3 0 147f
csae0 sae0 0 25f
csae1 sae1 0 25f
csae2 sae2 0 25f
csae3 sae3 0 25f

* WRITE BITLINES
* 16 cells of write-column junctions and 64 um of wire a line, and the column's precharge
xwblp0 wbl0 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl0 wbl0 0 15f
xwblbp0 wblb0 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb0 wblb0 0 15f
xwblp1 wbl1 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl1 wbl1 0 15f
xwblbp1 wblb1 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb1 wblb1 0 15f
xwblp2 wbl2 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl2 wbl2 0 15f
xwblbp2 wblb2 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb2 wblb2 0 15f
xwblp3 wbl3 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl3 wbl3 0 15f
xwblbp3 wblb3 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb3 wblb3 0 15f
xwblp4 wbl4 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl4 wbl4 0 15f
xwblbp4 wblb4 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb4 wblb4 0 15f
xwblp5 wbl5 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl5 wbl5 0 15f
xwblbp5 wblb5 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb5 wblb5 0 15f
xwblp6 wbl6 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl6 wbl6 0 15f
xwblbp6 wblb6 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb6 wblb6 0 15f
xwblp7 wbl7 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl7 wbl7 0 15f
xwblbp7 wblb7 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb7 wblb7 0 15f
xwblp8 wbl8 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl8 wbl8 0 15f
xwblbp8 wblb8 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb8 wblb8 0 15f
xwblp9 wbl9 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl9 wbl9 0 15f
xwblbp9 wblb9 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb9 wblb9 0 15f
xwblp10 wbl10 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl10 wbl10 0 15f
xwblbp10 wblb10 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb10 wblb10 0 15f
xwblp11 wbl11 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl11 wbl11 0 15f
xwblbp11 wblb11 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb11 wblb11 0 15f
xwblp12 wbl12 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl12 wbl12 0 15f
xwblbp12 wblb12 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb12 wblb12 0 15f
xwblp13 wbl13 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl13 wbl13 0 15f
xwblbp13 wblb13 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb13 wblb13 0 15f
xwblp14 wbl14 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl14 wbl14 0 15f
xwblbp14 wblb14 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb14 wblb14 0 15f
xwblp15 wbl15 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl15 wbl15 0 15f
xwblbp15 wblb15 wpre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwblb15 wblb15 0 15f

* OUTPUT LOADS
cq0 q0 0 20f
xq0n q0_l q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq0p q0_l q0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
cq1 q1 0 20f
xq1n q1_l q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq1p q1_l q1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
cq2 q2 0 20f
xq2n q2_l q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2p q2_l q2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
cq3 q3 0 20f
xq3n q3_l q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq3p q3_l q3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1

.control
set num_threads=1
save v(clk) v(vdd) v(pre_n) v(wpre_n) v(rden) v(wren) v(rrwl) v(sae_rep) v(sae0) v(sae1) v(sae2) v(sae3) v(cws0) v(cws1) v(cws2) v(cws3) v(wdrv) v(q0) v(q1) v(q2) v(q3) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15) v(wbl0) v(wblb0) v(wbl1) v(wblb1) v(wbl2) v(wblb2) v(wbl3) v(wblb3) v(wbl4) v(wblb4) v(wbl5) v(wblb5) v(wbl6) v(wblb6) v(wbl7) v(wblb7) v(wbl8) v(wblb8) v(wbl9) v(wblb9) v(wbl10) v(wblb10) v(wbl11) v(wblb11) v(wbl12) v(wblb12) v(wbl13) v(wblb13) v(wbl14) v(wblb14) v(wbl15) v(wblb15) 
tran 10p 300n 0 50p
linearize
let hi = 0.8*v(vdd)[0]
let lo = 0.2*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let errors = 0
let checks = 0

* PRECHARGE FOLLOWS PRE_EN
* Indices are times in 10 ps steps.
foreach n pre_n wpre_n
  let checks = checks + 1
  if v($n)[3500] < hi
    let errors = errors + 1
    echo "fail: $n on while pre_en is low"
  end
  let checks = checks + 1
  if v($n)[5500] > lo
    let errors = errors + 1
    echo "fail: $n off while idle"
  end
end

* IGNORED READ, 60 NS
foreach n rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15  rrwl rden wren wdrv sae0 sae1 sae2 sae3 cws0 cws1 cws2 cws3 pre_n wpre_n
  let checks = checks + 1
  if vecmax(v($n)[6000,9800]) > lo
    let errors = errors + 1
    echo "fail: $n rose in the ignored read"
  end
end

* READ OF ROW 0, COLUMN 0 AT 100 NS
foreach n rwl0 rrwl rden sae0 pre_n
  let checks = checks + 1
  if vecmax(v($n)[10000,13800]) < hi
    let errors = errors + 1
    echo "fail: $n stayed low in read 1"
  end
end
foreach n rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15  wren wdrv sae1 sae2 sae3 cws0 cws1 cws2 cws3 wpre_n
  let checks = checks + 1
  if vecmax(v($n)[10000,13800]) > lo
    let errors = errors + 1
    echo "fail: $n rose in read 1"
  end
end
foreach n q0 q2
  let checks = checks + 1
  if v($n)[13800] < hi
    let errors = errors + 1
    echo "fail: $n wrong after read 1"
  end
end
foreach n q1 q3
  let checks = checks + 1
  if v($n)[13800] > lo
    let errors = errors + 1
    echo "fail: $n wrong after read 1"
  end
end

* Q HOLDS 0101 THROUGH THE WRITE
foreach n q0 q2
  let checks = checks + 1
  if vecmin(v($n)[13800,17990]) < hi
    let errors = errors + 1
    echo "fail: $n moved during the write"
  end
end
foreach n q1 q3
  let checks = checks + 1
  if vecmax(v($n)[13800,17990]) > lo
    let errors = errors + 1
    echo "fail: $n moved during the write"
  end
end

* WRITE OF 1010 TO ROW 5, COLUMN 2 AT 140 NS
foreach n wwl5 wren wdrv cws2 wpre_n
  let checks = checks + 1
  if vecmax(v($n)[14000,17800]) < hi
    let errors = errors + 1
    echo "fail: $n stayed low in the write"
  end
end
foreach n rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15  rrwl rden sae0 sae1 sae2 sae3 cws0 cws1 cws3 pre_n
  let checks = checks + 1
  if vecmax(v($n)[14000,17800]) > lo
    let errors = errors + 1
    echo "fail: $n rose in the write"
  end
end
foreach n wbl2 wblb6 wbl10 wblb14
  let checks = checks + 1
  if vecmin(v($n)[14000,17800]) > lo
    let errors = errors + 1
    echo "fail: $n not pulled low in the write"
  end
end
foreach n wbl0 wblb0 wbl1 wblb1 wblb2 wbl3 wblb3 wbl4 wblb4 wbl5 wblb5 wbl6 wbl7 wblb7 wbl8 wblb8 wbl9 wblb9 wblb10 wbl11 wblb11 wbl12 wblb12 wbl13 wblb13 wbl14 wbl15 wblb15 
  let checks = checks + 1
  if vecmin(v($n)[14000,17800]) < hi
    let errors = errors + 1
    echo "fail: $n disturbed in the write"
  end
end

* READ OF ROW 9, COLUMN 1 AT 180 NS
foreach n rwl9 rrwl rden sae1 pre_n
  let checks = checks + 1
  if vecmax(v($n)[18000,21800]) < hi
    let errors = errors + 1
    echo "fail: $n stayed low in read 2"
  end
end
foreach n rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15  wren wdrv sae0 sae2 sae3 cws0 cws1 cws2 cws3 wpre_n
  let checks = checks + 1
  if vecmax(v($n)[18000,21800]) > lo
    let errors = errors + 1
    echo "fail: $n rose in read 2"
  end
end

* IGNORED READ AND WRITE, 220 AND 260 NS
foreach n rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15  wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15  rrwl rden wren wdrv sae0 sae1 sae2 sae3 cws0 cws1 cws2 cws3 pre_n wpre_n
  let checks = checks + 1
  if vecmax(v($n)[22000,29990]) > lo
    let errors = errors + 1
    echo "fail: $n rose while ready was low"
  end
end
foreach n wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 wbl4 wblb4 wbl5 wblb5 wbl6 wblb6 wbl7 wblb7 wbl8 wblb8 wbl9 wblb9 wbl10 wblb10 wbl11 wblb11 wbl12 wblb12 wbl13 wblb13 wbl14 wblb14 wbl15 wblb15 
  let checks = checks + 1
  if vecmin(v($n)[22000,29990]) < hi
    let errors = errors + 1
    echo "fail: $n disturbed while ready was low"
  end
end

* Q HOLDS 1010 FROM READ 2 TO THE END
foreach t 21800 25800 29990
  foreach n q1 q3
    let checks = checks + 1
    if v($n)[$t] < hi
      let errors = errors + 1
      echo "fail: $n wrong at index $t"
    end
  end
  foreach n q0 q2
    let checks = checks + 1
    if v($n)[$t] > lo
      let errors = errors + 1
      echo "fail: $n wrong at index $t"
    end
  end
end

* ORDER OF EDGES
* Each crossing time is set to -1 first, since a failed meas keeps the old value.
let t_clk = -1
let t_pre_off = -1
let t_rden_on = -1
let t_rwl_on = -1
let t_sae = -1
let t_sae_off = -1
let t_rden_off = -1
let t_pre_on = -1
let t_q0 = -1
let t_q1 = -1
let t_q2 = -1
let t_q3 = -1
meas tran t_clk when v(clk)=mid rise=1 td=175n
meas tran t_pre_off when v(pre_n)=mid rise=1 td=175n
meas tran t_rden_on when v(rden)=mid rise=1 td=175n
meas tran t_rwl_on when v(rwl9)=mid rise=1 td=175n
meas tran t_sae when v(sae1)=mid rise=1 td=175n
meas tran t_sae_off when v(sae1)=mid fall=1 td=175n
meas tran t_rden_off when v(rden)=mid fall=1 td=175n
meas tran t_pre_on when v(pre_n)=mid fall=1 td=175n
meas tran t_q0 when v(q0)=mid fall=1 td=175n
meas tran t_q1 when v(q1)=mid rise=1 td=175n
meas tran t_q2 when v(q2)=mid fall=1 td=175n
meas tran t_q3 when v(q3)=mid rise=1 td=175n
let t_q = t_q0
if t_q1 > t_q
  let t_q = t_q1
end
if t_q2 > t_q
  let t_q = t_q2
end
if t_q3 > t_q
  let t_q = t_q3
end
let read_ok = 1
if t_clk < 0 | t_pre_off < t_clk | t_rden_on < t_pre_off | t_rwl_on < t_rden_on
  let read_ok = 0
end
if t_sae < t_rwl_on | t_rden_off < t_sae | t_pre_on < t_rden_off
  let read_ok = 0
end
if t_q0 < t_sae | t_q1 < t_sae | t_q2 < t_sae | t_q3 < t_sae
  let read_ok = 0
end
* The rails fall with sae, so every q latch must have flipped before sae falls.
if t_sae_off < t_q
  let read_ok = 0
end
let checks = checks + 1
if read_ok = 0
  let errors = errors + 1
  echo "fail: read edges out of order or missing"
end

let t_wclk = -1
let t_wpre_off = -1
let t_wdrv_on = -1
let t_wwl_on = -1
let t_wwl_off = -1
let t_wdrv_off = -1
let t_wpre_on = -1
let t_cws_off = -1
meas tran t_wclk when v(clk)=mid rise=1 td=135n
meas tran t_wpre_off when v(wpre_n)=mid rise=1 td=135n
meas tran t_wdrv_on when v(wdrv)=mid rise=1 td=135n
meas tran t_wwl_on when v(wwl5)=mid rise=1 td=135n
meas tran t_wwl_off when v(wwl5)=mid fall=1 td=135n
meas tran t_wdrv_off when v(wdrv)=mid fall=1 td=135n
meas tran t_wpre_on when v(wpre_n)=mid fall=1 td=135n
meas tran t_cws_off when v(cws2)=mid fall=1 td=135n
let write_ok = 1
if t_wclk < 0 | t_wpre_off < t_wclk | t_wdrv_on < t_wpre_off | t_wwl_on < t_wpre_off
  let write_ok = 0
end
if t_wwl_off < t_wwl_on + 3e-9 | t_wpre_on < t_wwl_off | t_wpre_on < t_wdrv_off | t_cws_off < t_wpre_on
  let write_ok = 0
end
let checks = checks + 1
if write_ok = 0
  let errors = errors + 1
  echo "fail: write edges out of order, missing or short"
end

* FIGURES
if read_ok = 1
  let clk_to_rwl_ns = (t_rwl_on - t_clk)*1e9
  let clk_to_rden_end_ns = (t_rden_off - t_clk)*1e9
  let sae_to_q_ns = (t_q - t_sae)*1e9
  let clk_to_q_ns = (t_q - t_clk)*1e9
  let q_to_sae_off_ns = (t_sae_off - t_q)*1e9
  echo "clk_to_rwl_ns = $&clk_to_rwl_ns"
  echo "clk_to_rden_end_ns = $&clk_to_rden_end_ns"
  echo "sae_to_q_ns = $&sae_to_q_ns"
  echo "clk_to_q_ns = $&clk_to_q_ns"
  echo "q_to_sae_off_ns = $&q_to_sae_off_ns"
end
if write_ok = 1
  let write_pulse_ns = (t_wwl_off - t_wwl_on)*1e9
  let cws_after_wwl_ns = (t_cws_off - t_wwl_off)*1e9
  echo "write_pulse_ns = $&write_pulse_ns"
  echo "cws_after_wwl_ns = $&cws_after_wwl_ns"
end
echo "ctrl_checks = $&checks"
echo "ctrl_errors = $&errors"
.endc

.end
