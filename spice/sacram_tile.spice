.subckt sacram_tile rwl3 rwl2 rwl1 rwl0 wwl3 wwl2 wwl1 wwl0 cws1 cws0 pre_n wpre_n sae0 rbl1 rbl0 rblb1 rblb0 wbl1 wbl0 wblb1 wblb0 sa0 vdd vdda vss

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
xsense0 sae0 rbl0 rblb0 sa0 vdd vss sacram_sense

* WIRE LOADS
* Estimated at 0.15 fF/um on a 5 um by 4 um cell until the tile is drawn.
* Bitlines and cws run 4 rows (16 um, 2.4 fF), wordlines 2 columns (10 um, 1.5 fF).
crbl0 rbl0 vss 2.4f
crblb0 rblb0 vss 2.4f
cwbl0 wbl0 vss 2.4f
cwblb0 wblb0 vss 2.4f
crbl1 rbl1 vss 2.4f
crblb1 rblb1 vss 2.4f
cwbl1 wbl1 vss 2.4f
cwblb1 wblb1 vss 2.4f
ccws0 cws0 vss 2.4f
ccws1 cws1 vss 2.4f
crwl0 rwl0 vss 1.5f
crwl1 rwl1 vss 1.5f
crwl2 rwl2 vss 1.5f
crwl3 rwl3 vss 1.5f
cwwl0 wwl0 vss 1.5f
cwwl1 wwl1 vss 1.5f
cwwl2 wwl2 vss 1.5f
cwwl3 wwl3 vss 1.5f

.ends
