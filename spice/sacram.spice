.subckt sacram clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 pd settle1 settle0 rst_n ready vdd vret vss

* POWER AND WAKE-UP
xseq clk rst_n pd settle1 settle0 arr_on pre_en ready run vdd vss sacram_seq
xheader arr_on vdd vret vdda vss sacram_header

* SWITCHED PERIPHERY SUPPLY
* Control, row decoder, write drivers and column periphery run from vddp, which is cut in
* retention. The sequencer, the header's drive and the q latches and drivers stay on vdd.
xpsw arr_on run vdd vddp hold vss sacram_pswitch

* CONTROL
xctrl clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready pre_en sae_rep
+ set15 set14 set13 set12 set11 set10 set9 set8 set7 set6 set5 set4 set3 set2 set1 set0
+ reset15 reset14 reset13 reset12 reset11 reset10 reset9 reset8 reset7 reset6 reset5 reset4 reset3 reset2 reset1 reset0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 hold vdd vddp vss sacram_ctrl

* ROW DECODER
xrowdec ra3 ra2 ra1 ra0 rden wren
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl hold vddp vss sacram_rowdec

* WRITE DRIVERS, ONE A BIT
xwrite3 wdrv wd3 cws3 cws2 cws1 cws0 wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 vddp vss sacram_write
xwrite2 wdrv wd2 cws3 cws2 cws1 cws0 wbl11 wbl10 wbl9 wbl8 wblb11 wblb10 wblb9 wblb8 vddp vss sacram_write
xwrite1 wdrv wd1 cws3 cws2 cws1 cws0 wbl7 wbl6 wbl5 wbl4 wblb7 wblb6 wblb5 wblb4 vddp vss sacram_write
xwrite0 wdrv wd0 cws3 cws2 cws1 cws0 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 vddp vss sacram_write

* ARRAY
xcore vddp vdda vss
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl cws3 cws2 cws1 cws0 pre_n wpre_n sae3 sae2 sae1 sae0
+ wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0
+ wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2 wblb1 wblb0
+ set15 set14 set13 set12 set11 set10 set9 set8 set7 set6 set5 set4 set3 set2 set1 set0
+ reset15 reset14 reset13 reset12 reset11 reset10 reset9 reset8 reset7 reset6 reset5 reset4 reset3 reset2 reset1 reset0
+ sae_rep sacram_core

* WIRE LOADS
* Floorplan: row decoder left of the array, replica column between them, column periphery and
* write drivers below the array, control under the row decoder with the sequencer and header beside it.
* Lengths from the drawn cell pitch (6.4 by 6.5 um), at the tile's extracted 0.2 fF/um.
cw_set15 set15 vss 21.84f $ 109 um
cw_reset15 reset15 vss 21.84f $ 109 um
cw_set14 set14 vss 20.56f $ 103 um
cw_reset14 reset14 vss 20.56f $ 103 um
cw_set13 set13 vss 19.28f $ 96 um
cw_reset13 reset13 vss 19.28f $ 96 um
cw_set12 set12 vss 18.00f $ 90 um
cw_reset12 reset12 vss 18.00f $ 90 um
cw_set11 set11 vss 16.72f $ 84 um
cw_reset11 reset11 vss 16.72f $ 84 um
cw_set10 set10 vss 15.44f $ 77 um
cw_reset10 reset10 vss 15.44f $ 77 um
cw_set9 set9 vss 14.16f $ 71 um
cw_reset9 reset9 vss 14.16f $ 71 um
cw_set8 set8 vss 12.88f $ 64 um
cw_reset8 reset8 vss 12.88f $ 64 um
cw_set7 set7 vss 11.60f $ 58 um
cw_reset7 reset7 vss 11.60f $ 58 um
cw_set6 set6 vss 10.32f $ 52 um
cw_reset6 reset6 vss 10.32f $ 52 um
cw_set5 set5 vss 9.04f $ 45 um
cw_reset5 reset5 vss 9.04f $ 45 um
cw_set4 set4 vss 7.76f $ 39 um
cw_reset4 reset4 vss 7.76f $ 39 um
cw_set3 set3 vss 6.48f $ 32 um
cw_reset3 reset3 vss 6.48f $ 32 um
cw_set2 set2 vss 5.20f $ 26 um
cw_reset2 reset2 vss 5.20f $ 26 um
cw_set1 set1 vss 3.92f $ 20 um
cw_reset1 reset1 vss 3.92f $ 20 um
cw_set0 set0 vss 2.64f $ 13 um
cw_reset0 reset0 vss 2.64f $ 13 um
cw_sae_rep sae_rep vss 3.00f $ 15 um
cw_rden rden vss 22.80f $ 114 um
cw_wren wren vss 22.80f $ 114 um
cw_ra3 ra3 vss 3.00f $ 15 um
cw_ra2 ra2 vss 3.00f $ 15 um
cw_ra1 ra1 vss 3.00f $ 15 um
cw_ra0 ra0 vss 3.00f $ 15 um
cw_wdrv wdrv vss 22.48f $ 112 um
cw_wd3 wd3 vss 19.92f $ 100 um
cw_wd2 wd2 vss 14.80f $ 74 um
cw_wd1 wd1 vss 9.68f $ 48 um
cw_wd0 wd0 vss 4.56f $ 23 um
cw_arr_on arr_on vss 4.00f $ 20 um
cw_pre_en pre_en vss 4.00f $ 20 um
cw_ready ready vss 4.00f $ 20 um
cw_run run vss 4.00f $ 20 um
cw_hold hold vss 24.00f $ 120 um, along the row decoder and the control

.ends sacram
