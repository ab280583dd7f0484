model: read bitline capacitance of column 0, extracted tile and twelve schematic rows

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* PRECHARGE LETS GO AT 2 NS, THEN A 10 UA SINK DISCHARGES RBL0
* Every read wordline stays off, as in the replica capacitance run. rblb0 floats at its precharge
* level, as on the side of a read that holds.
vpre pre_n_s 0 pwl(0 0 2n 0 2.15n {vdd})
rpre pre_n_s pre_n 1k
isink rbl0 0 pwl(0 0 2.2n 0 2.21n 10u)

* TILE, ROWS 0 TO 3
xtile vss vss vss vss vss vss vss vss vss vss pre_n vdd vss
+ vdd rbl0 vdd rblb0 vdd vdd vdd vdd set0 reset0 vdd vdd vss sacram_tile
cset0 set0 vss 5f
creset0 reset0 vss 5f

* ROWS 4 TO 15 OF COLUMN 0, AS THE CORE PLACES THEM
xcell_4_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_5_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_6_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_7_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_8_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_9_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_10_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_11_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_12_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_13_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_14_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell
xcell_15_0 vss vss vss rbl0 rblb0 vdd vdd vdd vss sacram_cell

* CELL DATA, AS FOR A READ OF 0 FROM ROW 0
.ic v(xtile.xcell_r0c0_q)=0 v(xtile.xcell_r0c0_qb)={vdd}
.ic v(xtile.xcell_r1c0_q)={vdd} v(xtile.xcell_r1c0_qb)=0
.ic v(xtile.xcell_r2c0_q)={vdd} v(xtile.xcell_r2c0_qb)=0
.ic v(xtile.xcell_r3c0_q)={vdd} v(xtile.xcell_r3c0_qb)=0
.ic v(xcell_4_0.q)={vdd} v(xcell_4_0.qb)=0
.ic v(xcell_5_0.q)={vdd} v(xcell_5_0.qb)=0
.ic v(xcell_6_0.q)={vdd} v(xcell_6_0.qb)=0
.ic v(xcell_7_0.q)={vdd} v(xcell_7_0.qb)=0
.ic v(xcell_8_0.q)={vdd} v(xcell_8_0.qb)=0
.ic v(xcell_9_0.q)={vdd} v(xcell_9_0.qb)=0
.ic v(xcell_10_0.q)={vdd} v(xcell_10_0.qb)=0
.ic v(xcell_11_0.q)={vdd} v(xcell_11_0.qb)=0
.ic v(xcell_12_0.q)={vdd} v(xcell_12_0.qb)=0
.ic v(xcell_13_0.q)={vdd} v(xcell_13_0.qb)=0
.ic v(xcell_14_0.q)={vdd} v(xcell_14_0.qb)=0
.ic v(xcell_15_0.q)={vdd} v(xcell_15_0.qb)=0

* WIRE OF ROWS 4 TO 15
* Drawn cell height and the tile's extracted wire figure, as in the core.
.param cell_h = 6.5 wire = 0.20f
cw_rbl0 rbl0 vss {12 * cell_h * wire}
cw_rblb0 rblb0 vss {12 * cell_h * wire}

.control
set num_threads=1
save v(rbl0) v(rblb0)
tran 2p 12n 0 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata bitline_cap.txt v(rbl0) v(rblb0)
.endc
.end
