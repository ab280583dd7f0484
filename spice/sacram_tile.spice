.subckt sacram_tile rwl3 rwl2 rwl1 rwl0 wwl3 wwl2 wwl1 wwl0 cws1 cws0 pre_n wpre_n sae0 rbl1 rbl0 rblb1 rblb0 wbl1 wbl0 wblb1 wblb0 set0 reset0 vdd vdda vss

* CELLS, ROW r COLUMN c
xcell_r0c0 rwl0 wwl0 cws0 rbl0 rblb0 wbl0 wblb0 vdda vss sacram_cell
xcell_r1c0 rwl1 wwl1 cws0 rbl0 rblb0 wbl0 wblb0 vdda vss sacram_cell
xcell_r2c0 rwl2 wwl2 cws0 rbl0 rblb0 wbl0 wblb0 vdda vss sacram_cell
xcell_r3c0 rwl3 wwl3 cws0 rbl0 rblb0 wbl0 wblb0 vdda vss sacram_cell
xcell_r0c1 rwl0 wwl0 cws1 rbl1 rblb1 wbl1 wblb1 vdda vss sacram_cell
xcell_r1c1 rwl1 wwl1 cws1 rbl1 rblb1 wbl1 wblb1 vdda vss sacram_cell
xcell_r2c1 rwl2 wwl2 cws1 rbl1 rblb1 wbl1 wblb1 vdda vss sacram_cell
xcell_r3c1 rwl3 wwl3 cws1 rbl1 rblb1 wbl1 wblb1 vdda vss sacram_cell

* COLUMN 0 PERIPHERY
xpre0 pre_n wpre_n rbl0 rblb0 wbl0 wblb0 vdd vss sacram_precharge
xsense0 sae0 rbl0 rblb0 set0 reset0 vdd vss sacram_sense

.ends
