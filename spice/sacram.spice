.subckt sacram clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 pd settle1 settle0 rst_n ready vdd vret vss

* POWER AND WAKE-UP
xseq clk rst_n pd settle1 settle0 arr_on pre_en ready vdd vss sacram_seq
xheader arr_on vdd vret vdda vss sacram_header

* CONTROL
xctrl clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready pre_en sae_rep
+ set15 set14 set13 set12 set11 set10 set9 set8 set7 set6 set5 set4 set3 set2 set1 set0
+ reset15 reset14 reset13 reset12 reset11 reset10 reset9 reset8 reset7 reset6 reset5 reset4 reset3 reset2 reset1 reset0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 vdd vss sacram_ctrl

* ROW DECODER
xrowdec ra3 ra2 ra1 ra0 rden wren
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl vdd vss sacram_rowdec

* WRITE DRIVERS, ONE A BIT
xwrite3 wdrv wd3 cws3 cws2 cws1 cws0 wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 vdd vss sacram_write
xwrite2 wdrv wd2 cws3 cws2 cws1 cws0 wbl11 wbl10 wbl9 wbl8 wblb11 wblb10 wblb9 wblb8 vdd vss sacram_write
xwrite1 wdrv wd1 cws3 cws2 cws1 cws0 wbl7 wbl6 wbl5 wbl4 wblb7 wblb6 wblb5 wblb4 vdd vss sacram_write
xwrite0 wdrv wd0 cws3 cws2 cws1 cws0 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 vdd vss sacram_write

* ARRAY
xcore
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl cws3 cws2 cws1 cws0 pre_n wpre_n sae3 sae2 sae1 sae0
+ wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0
+ wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2 wblb1 wblb0
+ set15 set14 set13 set12 set11 set10 set9 set8 set7 set6 set5 set4 set3 set2 set1 set0
+ reset15 reset14 reset13 reset12 reset11 reset10 reset9 reset8 reset7 reset6 reset5 reset4 reset3 reset2 reset1 reset0
+ sae_rep vdd vdda vss sacram_core

.ends sacram
