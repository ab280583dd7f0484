sacram read margin: addressed bitline split at sae, one column with its read and replica path

.param pol = 1

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND CONTROL
* Rising edges at 20 ns and 60 ns. The first edge is idle, the second reads row 0, column 0.
vclk clk_s 0 pulse(0 {vdd} 20n 150p 150p 19.85n 40n)
rclk clk_s clk 1k
vcen cen_s 0 pwl(0 {vdd} 40n {vdd} 40.15n 0)
rcen cen_s cen 1k
vwen wen_s 0 {vdd}
rwen wen_s wen 1k
vready ready vss {vdd}
vpre_en pre_en vss {vdd}
va5 a5 vss 0
va4 a4 vss 0
va3 a3 vss 0
va2 a2 vss 0
va1 a1 vss 0
va0 a0 vss 0
vd3 d3 vss 0
vd2 d2 vss 0
vd1 d1 vss 0
vd0 d0 vss 0

* CONTROL AND ROW DECODER
xctrl clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready pre_en sae_rep
+ vss vss vss set12 vss vss vss set8 vss vss vss set4 vss vss vss set0
+ vss vss vss reset12 vss vss vss reset8 vss vss vss reset4 vss vss vss reset0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 vss vdd vdd vss sacram_ctrl
xrowdec ra3 ra2 ra1 ra0 rden wren
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl vss vdd vss sacram_rowdec
xreplica rrwl pre_n sae_rep vdd vss sacram_replica

* COLUMN 0 AND THE TILE
* Row 0 holds pol and every other cell of column 0 the opposite, so the idle rows leak against the read.
xtile rwl3 rwl2 rwl1 rwl0 wwl3 wwl2 wwl1 wwl0 cws1 cws0 pre_n wpre_n sae0
+ rbl1 rbl0 rblb1 rblb0 wbl1 wbl0 wblb1 wblb0 set0 reset0 vdd vdd vss sacram_tile
xcell_4_0 rwl4 wwl4 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_5_0 rwl5 wwl5 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_6_0 rwl6 wwl6 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_7_0 rwl7 wwl7 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_8_0 rwl8 wwl8 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_9_0 rwl9 wwl9 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_10_0 rwl10 wwl10 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_11_0 rwl11 wwl11 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_12_0 rwl12 wwl12 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_13_0 rwl13 wwl13 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_14_0 rwl14 wwl14 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
xcell_15_0 rwl15 wwl15 cws0 rbl0 rblb0 wbl0 wblb0 vdd vss sacram_cell
.ic v(xtile.xcell_r0c0_q)={pol*vdd} v(xtile.xcell_r0c0_qb)={(1-pol)*vdd}
.ic v(xtile.xcell_r1c0_q)={(1-pol)*vdd} v(xtile.xcell_r1c0_qb)={pol*vdd}
.ic v(xtile.xcell_r2c0_q)={(1-pol)*vdd} v(xtile.xcell_r2c0_qb)={pol*vdd}
.ic v(xtile.xcell_r3c0_q)={(1-pol)*vdd} v(xtile.xcell_r3c0_qb)={pol*vdd}
.ic v(xcell_4_0.q)={(1-pol)*vdd} v(xcell_4_0.qb)={pol*vdd}
.ic v(xcell_5_0.q)={(1-pol)*vdd} v(xcell_5_0.qb)={pol*vdd}
.ic v(xcell_6_0.q)={(1-pol)*vdd} v(xcell_6_0.qb)={pol*vdd}
.ic v(xcell_7_0.q)={(1-pol)*vdd} v(xcell_7_0.qb)={pol*vdd}
.ic v(xcell_8_0.q)={(1-pol)*vdd} v(xcell_8_0.qb)={pol*vdd}
.ic v(xcell_9_0.q)={(1-pol)*vdd} v(xcell_9_0.qb)={pol*vdd}
.ic v(xcell_10_0.q)={(1-pol)*vdd} v(xcell_10_0.qb)={pol*vdd}
.ic v(xcell_11_0.q)={(1-pol)*vdd} v(xcell_11_0.qb)={pol*vdd}
.ic v(xcell_12_0.q)={(1-pol)*vdd} v(xcell_12_0.qb)={pol*vdd}
.ic v(xcell_13_0.q)={(1-pol)*vdd} v(xcell_13_0.qb)={pol*vdd}
.ic v(xcell_14_0.q)={(1-pol)*vdd} v(xcell_14_0.qb)={pol*vdd}
.ic v(xcell_15_0.q)={(1-pol)*vdd} v(xcell_15_0.qb)={pol*vdd}

* REST OF ROW 0 ON rwl0, AND THE OTHER AMPLIFIERS ON sae0
xpre_1 pre_n wpre_n rbl1 rblb1 wbl1 wblb1 vdd vss sacram_precharge
xpre_2 pre_n wpre_n rbl2 rblb2 wbl2 wblb2 vdd vss sacram_precharge
xpre_3 pre_n wpre_n rbl3 rblb3 wbl3 wblb3 vdd vss sacram_precharge
xpre_4 pre_n wpre_n rbl4 rblb4 wbl4 wblb4 vdd vss sacram_precharge
xpre_5 pre_n wpre_n rbl5 rblb5 wbl5 wblb5 vdd vss sacram_precharge
xpre_6 pre_n wpre_n rbl6 rblb6 wbl6 wblb6 vdd vss sacram_precharge
xpre_7 pre_n wpre_n rbl7 rblb7 wbl7 wblb7 vdd vss sacram_precharge
xpre_8 pre_n wpre_n rbl8 rblb8 wbl8 wblb8 vdd vss sacram_precharge
xpre_9 pre_n wpre_n rbl9 rblb9 wbl9 wblb9 vdd vss sacram_precharge
xpre_10 pre_n wpre_n rbl10 rblb10 wbl10 wblb10 vdd vss sacram_precharge
xpre_11 pre_n wpre_n rbl11 rblb11 wbl11 wblb11 vdd vss sacram_precharge
xpre_12 pre_n wpre_n rbl12 rblb12 wbl12 wblb12 vdd vss sacram_precharge
xpre_13 pre_n wpre_n rbl13 rblb13 wbl13 wblb13 vdd vss sacram_precharge
xpre_14 pre_n wpre_n rbl14 rblb14 wbl14 wblb14 vdd vss sacram_precharge
xpre_15 pre_n wpre_n rbl15 rblb15 wbl15 wblb15 vdd vss sacram_precharge
xcell_0_2 rwl0 wwl0 cws2 rbl2 rblb2 wbl2 wblb2 vdd vss sacram_cell
xcell_0_3 rwl0 wwl0 cws3 rbl3 rblb3 wbl3 wblb3 vdd vss sacram_cell
xcell_0_4 rwl0 wwl0 cws0 rbl4 rblb4 wbl4 wblb4 vdd vss sacram_cell
xcell_0_5 rwl0 wwl0 cws1 rbl5 rblb5 wbl5 wblb5 vdd vss sacram_cell
xcell_0_6 rwl0 wwl0 cws2 rbl6 rblb6 wbl6 wblb6 vdd vss sacram_cell
xcell_0_7 rwl0 wwl0 cws3 rbl7 rblb7 wbl7 wblb7 vdd vss sacram_cell
xcell_0_8 rwl0 wwl0 cws0 rbl8 rblb8 wbl8 wblb8 vdd vss sacram_cell
xcell_0_9 rwl0 wwl0 cws1 rbl9 rblb9 wbl9 wblb9 vdd vss sacram_cell
xcell_0_10 rwl0 wwl0 cws2 rbl10 rblb10 wbl10 wblb10 vdd vss sacram_cell
xcell_0_11 rwl0 wwl0 cws3 rbl11 rblb11 wbl11 wblb11 vdd vss sacram_cell
xcell_0_12 rwl0 wwl0 cws0 rbl12 rblb12 wbl12 wblb12 vdd vss sacram_cell
xcell_0_13 rwl0 wwl0 cws1 rbl13 rblb13 wbl13 wblb13 vdd vss sacram_cell
xcell_0_14 rwl0 wwl0 cws2 rbl14 rblb14 wbl14 wblb14 vdd vss sacram_cell
xcell_0_15 rwl0 wwl0 cws3 rbl15 rblb15 wbl15 wblb15 vdd vss sacram_cell
xsense_4 sae0 rbl4 rblb4 set4 reset4 vdd vss sacram_sense
xsense_8 sae0 rbl8 rblb8 set8 reset8 vdd vss sacram_sense
xsense_12 sae0 rbl12 rblb12 set12 reset12 vdd vss sacram_sense

* WIRE LOADS, AS IN THE CORE AND THE TOP LEVEL
* Drawn cell pitch and the tile's extracted wire figures; the extracted tile carries its own four rows.
.param cell_w = 6.4 cell_h = 6.5 wire = 0.20f wire_wbl = 0.27f wire_wl = 0.26f
cw_rbl0 rbl0 vss {12 * cell_h * wire}
cw_rblb0 rblb0 vss {12 * cell_h * wire}
cw_wbl0 wbl0 vss {12 * cell_h * wire_wbl}
cw_wblb0 wblb0 vss {12 * cell_h * wire}
cw_rbl4 rbl4 vss {16 * cell_h * wire}
cw_rblb4 rblb4 vss {16 * cell_h * wire}
cw_rbl8 rbl8 vss {16 * cell_h * wire}
cw_rblb8 rblb8 vss {16 * cell_h * wire}
cw_rbl12 rbl12 vss {16 * cell_h * wire}
cw_rblb12 rblb12 vss {16 * cell_h * wire}
cw_rwl0 rwl0 vss {14 * cell_w * wire_wl}
cw_pre_n pre_n vss {17 * cell_w * wire}
cw_sae0 sae0 vss {17 * cell_w * wire}
cw_set0 set0 vss {(0.5 * cell_w + 10) * wire}
cw_reset0 reset0 vss {(0.5 * cell_w + 10) * wire}
cw_set4 set4 vss {(4.5 * cell_w + 10) * wire}
cw_reset4 reset4 vss {(4.5 * cell_w + 10) * wire}
cw_set8 set8 vss {(8.5 * cell_w + 10) * wire}
cw_reset8 reset8 vss {(8.5 * cell_w + 10) * wire}
cw_set12 set12 vss {(12.5 * cell_w + 10) * wire}
cw_reset12 reset12 vss {(12.5 * cell_w + 10) * wire}
cw_sae_rep sae_rep vss {15 * wire}
cw_rden rden vss {(16 * cell_h + 10) * wire}
cw_wren wren vss {(16 * cell_h + 10) * wire}
cw_ra3 ra3 vss {15 * wire}
cw_ra2 ra2 vss {15 * wire}
cw_ra1 ra1 vss {15 * wire}
cw_ra0 ra0 vss {15 * wire}
cq3 q3 vss 20f
cq2 q2 vss 20f
cq1 q1 vss 20f
cq0 q0 vss 20f

.option klu bypass=1

.control
set num_threads=1
save v(sae0) v(rbl0) v(rblb0) v(set0) v(reset0) v(xtile.xcell_r0c0_q) v(vdd)
let worst = 10
let wrong = 0
let run = 0
while run < 2
  alterparam pol = $&run
  reset
  tran 10p 100n 0 50p
  * The read cell must start where .ic put it
  meas tran q_start find v(xtile.xcell_r0c0_q) at=1n
  if abs(q_start - $&run * v(vdd)[0]) > 0.1 * v(vdd)[0]
    let wrong = wrong + 1
  end
  meas tran sae_at when v(sae0)={vdd/2} rise=1 td=60n
  meas tran rbl_at find v(rbl0) at=sae_at
  meas tran rblb_at find v(rblb0) at=sae_at
  meas tran set_top max v(set0) from=60n to=95n
  meas tran reset_top max v(reset0) from=60n to=95n
  * A 1 in row 0 pulls rblb0 down, a 0 pulls rbl0 down
  if run = 1
    let split = rbl_at - rblb_at
    let right = set_top - reset_top
  else
    let split = rblb_at - rbl_at
    let right = reset_top - set_top
  end
  if split < worst
    let worst = split
  end
  if right < 0.5 * v(vdd)[0]
    let wrong = wrong + 1
  end
  let run = run + 1
end
let split_mv = worst * 1000
if wrong = 0
  echo "split_mv = $&split_mv"
else
  echo "read_margin: $&wrong of 2 reads resolved the wrong way or not at all"
end
.endc
.end
