sacram write bitlines floating in retention, one write driver's four columns

* SUPPLIES
* The array is on vret and the periphery stays on vdd, with the precharges, selects, wordlines
* and drivers off.
vdd vdd 0 {vdd}
vdda vdda 0 {vret}

* CELLS, CHECKERBOARD
xcell_0_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_1_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_2_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_3_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_4_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_5_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_6_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_7_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_8_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_9_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_10_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_11_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_12_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_13_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_14_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_15_0 0 0 0 rbl0 rblb0 wbl0 wblb0 vdda 0 sacram_cell
xcell_0_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_1_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_2_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_3_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_4_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_5_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_6_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_7_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_8_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_9_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_10_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_11_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_12_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_13_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_14_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_15_1 0 0 0 rbl1 rblb1 wbl1 wblb1 vdda 0 sacram_cell
xcell_0_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_1_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_2_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_3_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_4_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_5_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_6_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_7_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_8_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_9_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_10_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_11_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_12_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_13_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_14_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_15_2 0 0 0 rbl2 rblb2 wbl2 wblb2 vdda 0 sacram_cell
xcell_0_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_1_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_2_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_3_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_4_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_5_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_6_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_7_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_8_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_9_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_10_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_11_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_12_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_13_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_14_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell
xcell_15_3 0 0 0 rbl3 rblb3 wbl3 wblb3 vdda 0 sacram_cell

* PRECHARGES AND WRITE DRIVER
xpre_0 vdd vdd rbl0 rblb0 wbl0 wblb0 vdd 0 sacram_precharge
xpre_1 vdd vdd rbl1 rblb1 wbl1 wblb1 vdd 0 sacram_precharge
xpre_2 vdd vdd rbl2 rblb2 wbl2 wblb2 vdd 0 sacram_precharge
xpre_3 vdd vdd rbl3 rblb3 wbl3 wblb3 vdd 0 sacram_precharge
xwrite 0 0 0 0 0 0 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 vdd 0 sacram_write

* WIRE LOADS, AS IN THE CORE
cw_rbl0 rbl0 0 9.6f
cw_rblb0 rblb0 0 9.6f
cw_wbl0 wbl0 0 9.6f
cw_wblb0 wblb0 0 9.6f
cw_rbl1 rbl1 0 9.6f
cw_rblb1 rblb1 0 9.6f
cw_wbl1 wbl1 0 9.6f
cw_wblb1 wblb1 0 9.6f
cw_rbl2 rbl2 0 9.6f
cw_rblb2 rblb2 0 9.6f
cw_wbl2 wbl2 0 9.6f
cw_wblb2 wblb2 0 9.6f
cw_rbl3 rbl3 0 9.6f
cw_rblb3 rblb3 0 9.6f
cw_wbl3 wbl3 0 9.6f
cw_wblb3 wblb3 0 9.6f

* CELL STATES
* The operating point starts from them. The transient starts from them with every write bitline
* at 0 V, the farthest it can be from its level, to time the recovery.
.nodeset v(xcell_0_0.q)={0*vret} v(xcell_0_0.qb)={1*vret}
.ic v(xcell_0_0.q)={0*vret} v(xcell_0_0.qb)={1*vret}
.nodeset v(xcell_1_0.q)={1*vret} v(xcell_1_0.qb)={0*vret}
.ic v(xcell_1_0.q)={1*vret} v(xcell_1_0.qb)={0*vret}
.nodeset v(xcell_2_0.q)={0*vret} v(xcell_2_0.qb)={1*vret}
.ic v(xcell_2_0.q)={0*vret} v(xcell_2_0.qb)={1*vret}
.nodeset v(xcell_3_0.q)={1*vret} v(xcell_3_0.qb)={0*vret}
.ic v(xcell_3_0.q)={1*vret} v(xcell_3_0.qb)={0*vret}
.nodeset v(xcell_4_0.q)={0*vret} v(xcell_4_0.qb)={1*vret}
.ic v(xcell_4_0.q)={0*vret} v(xcell_4_0.qb)={1*vret}
.nodeset v(xcell_5_0.q)={1*vret} v(xcell_5_0.qb)={0*vret}
.ic v(xcell_5_0.q)={1*vret} v(xcell_5_0.qb)={0*vret}
.nodeset v(xcell_6_0.q)={0*vret} v(xcell_6_0.qb)={1*vret}
.ic v(xcell_6_0.q)={0*vret} v(xcell_6_0.qb)={1*vret}
.nodeset v(xcell_7_0.q)={1*vret} v(xcell_7_0.qb)={0*vret}
.ic v(xcell_7_0.q)={1*vret} v(xcell_7_0.qb)={0*vret}
.nodeset v(xcell_8_0.q)={0*vret} v(xcell_8_0.qb)={1*vret}
.ic v(xcell_8_0.q)={0*vret} v(xcell_8_0.qb)={1*vret}
.nodeset v(xcell_9_0.q)={1*vret} v(xcell_9_0.qb)={0*vret}
.ic v(xcell_9_0.q)={1*vret} v(xcell_9_0.qb)={0*vret}
.nodeset v(xcell_10_0.q)={0*vret} v(xcell_10_0.qb)={1*vret}
.ic v(xcell_10_0.q)={0*vret} v(xcell_10_0.qb)={1*vret}
.nodeset v(xcell_11_0.q)={1*vret} v(xcell_11_0.qb)={0*vret}
.ic v(xcell_11_0.q)={1*vret} v(xcell_11_0.qb)={0*vret}
.nodeset v(xcell_12_0.q)={0*vret} v(xcell_12_0.qb)={1*vret}
.ic v(xcell_12_0.q)={0*vret} v(xcell_12_0.qb)={1*vret}
.nodeset v(xcell_13_0.q)={1*vret} v(xcell_13_0.qb)={0*vret}
.ic v(xcell_13_0.q)={1*vret} v(xcell_13_0.qb)={0*vret}
.nodeset v(xcell_14_0.q)={0*vret} v(xcell_14_0.qb)={1*vret}
.ic v(xcell_14_0.q)={0*vret} v(xcell_14_0.qb)={1*vret}
.nodeset v(xcell_15_0.q)={1*vret} v(xcell_15_0.qb)={0*vret}
.ic v(xcell_15_0.q)={1*vret} v(xcell_15_0.qb)={0*vret}
.nodeset v(xcell_0_1.q)={1*vret} v(xcell_0_1.qb)={0*vret}
.ic v(xcell_0_1.q)={1*vret} v(xcell_0_1.qb)={0*vret}
.nodeset v(xcell_1_1.q)={0*vret} v(xcell_1_1.qb)={1*vret}
.ic v(xcell_1_1.q)={0*vret} v(xcell_1_1.qb)={1*vret}
.nodeset v(xcell_2_1.q)={1*vret} v(xcell_2_1.qb)={0*vret}
.ic v(xcell_2_1.q)={1*vret} v(xcell_2_1.qb)={0*vret}
.nodeset v(xcell_3_1.q)={0*vret} v(xcell_3_1.qb)={1*vret}
.ic v(xcell_3_1.q)={0*vret} v(xcell_3_1.qb)={1*vret}
.nodeset v(xcell_4_1.q)={1*vret} v(xcell_4_1.qb)={0*vret}
.ic v(xcell_4_1.q)={1*vret} v(xcell_4_1.qb)={0*vret}
.nodeset v(xcell_5_1.q)={0*vret} v(xcell_5_1.qb)={1*vret}
.ic v(xcell_5_1.q)={0*vret} v(xcell_5_1.qb)={1*vret}
.nodeset v(xcell_6_1.q)={1*vret} v(xcell_6_1.qb)={0*vret}
.ic v(xcell_6_1.q)={1*vret} v(xcell_6_1.qb)={0*vret}
.nodeset v(xcell_7_1.q)={0*vret} v(xcell_7_1.qb)={1*vret}
.ic v(xcell_7_1.q)={0*vret} v(xcell_7_1.qb)={1*vret}
.nodeset v(xcell_8_1.q)={1*vret} v(xcell_8_1.qb)={0*vret}
.ic v(xcell_8_1.q)={1*vret} v(xcell_8_1.qb)={0*vret}
.nodeset v(xcell_9_1.q)={0*vret} v(xcell_9_1.qb)={1*vret}
.ic v(xcell_9_1.q)={0*vret} v(xcell_9_1.qb)={1*vret}
.nodeset v(xcell_10_1.q)={1*vret} v(xcell_10_1.qb)={0*vret}
.ic v(xcell_10_1.q)={1*vret} v(xcell_10_1.qb)={0*vret}
.nodeset v(xcell_11_1.q)={0*vret} v(xcell_11_1.qb)={1*vret}
.ic v(xcell_11_1.q)={0*vret} v(xcell_11_1.qb)={1*vret}
.nodeset v(xcell_12_1.q)={1*vret} v(xcell_12_1.qb)={0*vret}
.ic v(xcell_12_1.q)={1*vret} v(xcell_12_1.qb)={0*vret}
.nodeset v(xcell_13_1.q)={0*vret} v(xcell_13_1.qb)={1*vret}
.ic v(xcell_13_1.q)={0*vret} v(xcell_13_1.qb)={1*vret}
.nodeset v(xcell_14_1.q)={1*vret} v(xcell_14_1.qb)={0*vret}
.ic v(xcell_14_1.q)={1*vret} v(xcell_14_1.qb)={0*vret}
.nodeset v(xcell_15_1.q)={0*vret} v(xcell_15_1.qb)={1*vret}
.ic v(xcell_15_1.q)={0*vret} v(xcell_15_1.qb)={1*vret}
.nodeset v(xcell_0_2.q)={0*vret} v(xcell_0_2.qb)={1*vret}
.ic v(xcell_0_2.q)={0*vret} v(xcell_0_2.qb)={1*vret}
.nodeset v(xcell_1_2.q)={1*vret} v(xcell_1_2.qb)={0*vret}
.ic v(xcell_1_2.q)={1*vret} v(xcell_1_2.qb)={0*vret}
.nodeset v(xcell_2_2.q)={0*vret} v(xcell_2_2.qb)={1*vret}
.ic v(xcell_2_2.q)={0*vret} v(xcell_2_2.qb)={1*vret}
.nodeset v(xcell_3_2.q)={1*vret} v(xcell_3_2.qb)={0*vret}
.ic v(xcell_3_2.q)={1*vret} v(xcell_3_2.qb)={0*vret}
.nodeset v(xcell_4_2.q)={0*vret} v(xcell_4_2.qb)={1*vret}
.ic v(xcell_4_2.q)={0*vret} v(xcell_4_2.qb)={1*vret}
.nodeset v(xcell_5_2.q)={1*vret} v(xcell_5_2.qb)={0*vret}
.ic v(xcell_5_2.q)={1*vret} v(xcell_5_2.qb)={0*vret}
.nodeset v(xcell_6_2.q)={0*vret} v(xcell_6_2.qb)={1*vret}
.ic v(xcell_6_2.q)={0*vret} v(xcell_6_2.qb)={1*vret}
.nodeset v(xcell_7_2.q)={1*vret} v(xcell_7_2.qb)={0*vret}
.ic v(xcell_7_2.q)={1*vret} v(xcell_7_2.qb)={0*vret}
.nodeset v(xcell_8_2.q)={0*vret} v(xcell_8_2.qb)={1*vret}
.ic v(xcell_8_2.q)={0*vret} v(xcell_8_2.qb)={1*vret}
.nodeset v(xcell_9_2.q)={1*vret} v(xcell_9_2.qb)={0*vret}
.ic v(xcell_9_2.q)={1*vret} v(xcell_9_2.qb)={0*vret}
.nodeset v(xcell_10_2.q)={0*vret} v(xcell_10_2.qb)={1*vret}
.ic v(xcell_10_2.q)={0*vret} v(xcell_10_2.qb)={1*vret}
.nodeset v(xcell_11_2.q)={1*vret} v(xcell_11_2.qb)={0*vret}
.ic v(xcell_11_2.q)={1*vret} v(xcell_11_2.qb)={0*vret}
.nodeset v(xcell_12_2.q)={0*vret} v(xcell_12_2.qb)={1*vret}
.ic v(xcell_12_2.q)={0*vret} v(xcell_12_2.qb)={1*vret}
.nodeset v(xcell_13_2.q)={1*vret} v(xcell_13_2.qb)={0*vret}
.ic v(xcell_13_2.q)={1*vret} v(xcell_13_2.qb)={0*vret}
.nodeset v(xcell_14_2.q)={0*vret} v(xcell_14_2.qb)={1*vret}
.ic v(xcell_14_2.q)={0*vret} v(xcell_14_2.qb)={1*vret}
.nodeset v(xcell_15_2.q)={1*vret} v(xcell_15_2.qb)={0*vret}
.ic v(xcell_15_2.q)={1*vret} v(xcell_15_2.qb)={0*vret}
.nodeset v(xcell_0_3.q)={1*vret} v(xcell_0_3.qb)={0*vret}
.ic v(xcell_0_3.q)={1*vret} v(xcell_0_3.qb)={0*vret}
.nodeset v(xcell_1_3.q)={0*vret} v(xcell_1_3.qb)={1*vret}
.ic v(xcell_1_3.q)={0*vret} v(xcell_1_3.qb)={1*vret}
.nodeset v(xcell_2_3.q)={1*vret} v(xcell_2_3.qb)={0*vret}
.ic v(xcell_2_3.q)={1*vret} v(xcell_2_3.qb)={0*vret}
.nodeset v(xcell_3_3.q)={0*vret} v(xcell_3_3.qb)={1*vret}
.ic v(xcell_3_3.q)={0*vret} v(xcell_3_3.qb)={1*vret}
.nodeset v(xcell_4_3.q)={1*vret} v(xcell_4_3.qb)={0*vret}
.ic v(xcell_4_3.q)={1*vret} v(xcell_4_3.qb)={0*vret}
.nodeset v(xcell_5_3.q)={0*vret} v(xcell_5_3.qb)={1*vret}
.ic v(xcell_5_3.q)={0*vret} v(xcell_5_3.qb)={1*vret}
.nodeset v(xcell_6_3.q)={1*vret} v(xcell_6_3.qb)={0*vret}
.ic v(xcell_6_3.q)={1*vret} v(xcell_6_3.qb)={0*vret}
.nodeset v(xcell_7_3.q)={0*vret} v(xcell_7_3.qb)={1*vret}
.ic v(xcell_7_3.q)={0*vret} v(xcell_7_3.qb)={1*vret}
.nodeset v(xcell_8_3.q)={1*vret} v(xcell_8_3.qb)={0*vret}
.ic v(xcell_8_3.q)={1*vret} v(xcell_8_3.qb)={0*vret}
.nodeset v(xcell_9_3.q)={0*vret} v(xcell_9_3.qb)={1*vret}
.ic v(xcell_9_3.q)={0*vret} v(xcell_9_3.qb)={1*vret}
.nodeset v(xcell_10_3.q)={1*vret} v(xcell_10_3.qb)={0*vret}
.ic v(xcell_10_3.q)={1*vret} v(xcell_10_3.qb)={0*vret}
.nodeset v(xcell_11_3.q)={0*vret} v(xcell_11_3.qb)={1*vret}
.ic v(xcell_11_3.q)={0*vret} v(xcell_11_3.qb)={1*vret}
.nodeset v(xcell_12_3.q)={1*vret} v(xcell_12_3.qb)={0*vret}
.ic v(xcell_12_3.q)={1*vret} v(xcell_12_3.qb)={0*vret}
.nodeset v(xcell_13_3.q)={0*vret} v(xcell_13_3.qb)={1*vret}
.ic v(xcell_13_3.q)={0*vret} v(xcell_13_3.qb)={1*vret}
.nodeset v(xcell_14_3.q)={1*vret} v(xcell_14_3.qb)={0*vret}
.ic v(xcell_14_3.q)={1*vret} v(xcell_14_3.qb)={0*vret}
.nodeset v(xcell_15_3.q)={0*vret} v(xcell_15_3.qb)={1*vret}
.ic v(xcell_15_3.q)={0*vret} v(xcell_15_3.qb)={1*vret}
.ic v(wbl0)=0 v(wblb0)=0 v(wbl1)=0 v(wblb1)=0 v(wbl2)=0 v(wblb2)=0 v(wbl3)=0 v(wblb3)=0

.option klu
.control
set num_threads=1

* SETTLED LEVEL
op
let flipped = 0
let flipped = flipped + (v(xcell_0_0.q) gt v(xcell_0_0.qb))
let flipped = flipped + (v(xcell_1_0.q) lt v(xcell_1_0.qb))
let flipped = flipped + (v(xcell_2_0.q) gt v(xcell_2_0.qb))
let flipped = flipped + (v(xcell_3_0.q) lt v(xcell_3_0.qb))
let flipped = flipped + (v(xcell_4_0.q) gt v(xcell_4_0.qb))
let flipped = flipped + (v(xcell_5_0.q) lt v(xcell_5_0.qb))
let flipped = flipped + (v(xcell_6_0.q) gt v(xcell_6_0.qb))
let flipped = flipped + (v(xcell_7_0.q) lt v(xcell_7_0.qb))
let flipped = flipped + (v(xcell_8_0.q) gt v(xcell_8_0.qb))
let flipped = flipped + (v(xcell_9_0.q) lt v(xcell_9_0.qb))
let flipped = flipped + (v(xcell_10_0.q) gt v(xcell_10_0.qb))
let flipped = flipped + (v(xcell_11_0.q) lt v(xcell_11_0.qb))
let flipped = flipped + (v(xcell_12_0.q) gt v(xcell_12_0.qb))
let flipped = flipped + (v(xcell_13_0.q) lt v(xcell_13_0.qb))
let flipped = flipped + (v(xcell_14_0.q) gt v(xcell_14_0.qb))
let flipped = flipped + (v(xcell_15_0.q) lt v(xcell_15_0.qb))
let flipped = flipped + (v(xcell_0_1.q) lt v(xcell_0_1.qb))
let flipped = flipped + (v(xcell_1_1.q) gt v(xcell_1_1.qb))
let flipped = flipped + (v(xcell_2_1.q) lt v(xcell_2_1.qb))
let flipped = flipped + (v(xcell_3_1.q) gt v(xcell_3_1.qb))
let flipped = flipped + (v(xcell_4_1.q) lt v(xcell_4_1.qb))
let flipped = flipped + (v(xcell_5_1.q) gt v(xcell_5_1.qb))
let flipped = flipped + (v(xcell_6_1.q) lt v(xcell_6_1.qb))
let flipped = flipped + (v(xcell_7_1.q) gt v(xcell_7_1.qb))
let flipped = flipped + (v(xcell_8_1.q) lt v(xcell_8_1.qb))
let flipped = flipped + (v(xcell_9_1.q) gt v(xcell_9_1.qb))
let flipped = flipped + (v(xcell_10_1.q) lt v(xcell_10_1.qb))
let flipped = flipped + (v(xcell_11_1.q) gt v(xcell_11_1.qb))
let flipped = flipped + (v(xcell_12_1.q) lt v(xcell_12_1.qb))
let flipped = flipped + (v(xcell_13_1.q) gt v(xcell_13_1.qb))
let flipped = flipped + (v(xcell_14_1.q) lt v(xcell_14_1.qb))
let flipped = flipped + (v(xcell_15_1.q) gt v(xcell_15_1.qb))
let flipped = flipped + (v(xcell_0_2.q) gt v(xcell_0_2.qb))
let flipped = flipped + (v(xcell_1_2.q) lt v(xcell_1_2.qb))
let flipped = flipped + (v(xcell_2_2.q) gt v(xcell_2_2.qb))
let flipped = flipped + (v(xcell_3_2.q) lt v(xcell_3_2.qb))
let flipped = flipped + (v(xcell_4_2.q) gt v(xcell_4_2.qb))
let flipped = flipped + (v(xcell_5_2.q) lt v(xcell_5_2.qb))
let flipped = flipped + (v(xcell_6_2.q) gt v(xcell_6_2.qb))
let flipped = flipped + (v(xcell_7_2.q) lt v(xcell_7_2.qb))
let flipped = flipped + (v(xcell_8_2.q) gt v(xcell_8_2.qb))
let flipped = flipped + (v(xcell_9_2.q) lt v(xcell_9_2.qb))
let flipped = flipped + (v(xcell_10_2.q) gt v(xcell_10_2.qb))
let flipped = flipped + (v(xcell_11_2.q) lt v(xcell_11_2.qb))
let flipped = flipped + (v(xcell_12_2.q) gt v(xcell_12_2.qb))
let flipped = flipped + (v(xcell_13_2.q) lt v(xcell_13_2.qb))
let flipped = flipped + (v(xcell_14_2.q) gt v(xcell_14_2.qb))
let flipped = flipped + (v(xcell_15_2.q) lt v(xcell_15_2.qb))
let flipped = flipped + (v(xcell_0_3.q) lt v(xcell_0_3.qb))
let flipped = flipped + (v(xcell_1_3.q) gt v(xcell_1_3.qb))
let flipped = flipped + (v(xcell_2_3.q) lt v(xcell_2_3.qb))
let flipped = flipped + (v(xcell_3_3.q) gt v(xcell_3_3.qb))
let flipped = flipped + (v(xcell_4_3.q) lt v(xcell_4_3.qb))
let flipped = flipped + (v(xcell_5_3.q) gt v(xcell_5_3.qb))
let flipped = flipped + (v(xcell_6_3.q) lt v(xcell_6_3.qb))
let flipped = flipped + (v(xcell_7_3.q) gt v(xcell_7_3.qb))
let flipped = flipped + (v(xcell_8_3.q) lt v(xcell_8_3.qb))
let flipped = flipped + (v(xcell_9_3.q) gt v(xcell_9_3.qb))
let flipped = flipped + (v(xcell_10_3.q) lt v(xcell_10_3.qb))
let flipped = flipped + (v(xcell_11_3.q) gt v(xcell_11_3.qb))
let flipped = flipped + (v(xcell_12_3.q) lt v(xcell_12_3.qb))
let flipped = flipped + (v(xcell_13_3.q) gt v(xcell_13_3.qb))
let flipped = flipped + (v(xcell_14_3.q) lt v(xcell_14_3.qb))
let flipped = flipped + (v(xcell_15_3.q) gt v(xcell_15_3.qb))
let settled = (v(wbl0) + v(wblb0) + v(wbl1) + v(wblb1) + v(wbl2) + v(wblb2) + v(wbl3) + v(wblb3)) / 8
let settled_mv = settled * 1000
let wbl0_mv = v(wbl0) * 1000
let wblb3_mv = v(wblb3) * 1000
let wc_mv = v(xwrite.wc) * 1000
echo "op_flipped_cells = $&flipped"
echo "wbl_settled_mv = $&settled_mv"
echo "wbl0_mv = $&wbl0_mv"
echo "wblb3_mv = $&wblb3_mv"
echo "wc_mv = $&wc_mv"
set settled = $&settled

* RECOVERY FROM 0 V
save v(wbl0) v(wblb0) v(wbl1) v(xcell_0_0.q) v(xcell_0_0.qb)
tran 5u 2m 0 5u
let target = 0.9 * $settled
meas tran settle_time when v(wbl0)=target rise=1
let settle_us = settle_time * 1e6
let end_mv = v(wbl0)[length(v(wbl0)) - 1] * 1000
echo "settle_90_us = $&settle_us"
echo "wbl0_end_mv = $&end_mv"
.endc
.end
