sacram half-select droop, one row with its write path and drivers
* Row 0 is written at column select 0. The twelve cells at columns 4b+1 .. 4b+3 are half-selected.

* SUPPLIES
vdd vdd 0 {vdd}

* ROW UNDER TEST, ALL CELLS HOLDING 1
xcell_0 rwl0 wwl0 cws0 rbl0 rblb0 wbl0 wblb0 vdd 0 sacram_cell
xcell_1 rwl0 wwl0 cws1 rbl1 rblb1 wbl1 wblb1 vdd 0 sacram_cell
xcell_2 rwl0 wwl0 cws2 rbl2 rblb2 wbl2 wblb2 vdd 0 sacram_cell
xcell_3 rwl0 wwl0 cws3 rbl3 rblb3 wbl3 wblb3 vdd 0 sacram_cell
xcell_4 rwl0 wwl0 cws0 rbl4 rblb4 wbl4 wblb4 vdd 0 sacram_cell
xcell_5 rwl0 wwl0 cws1 rbl5 rblb5 wbl5 wblb5 vdd 0 sacram_cell
xcell_6 rwl0 wwl0 cws2 rbl6 rblb6 wbl6 wblb6 vdd 0 sacram_cell
xcell_7 rwl0 wwl0 cws3 rbl7 rblb7 wbl7 wblb7 vdd 0 sacram_cell
xcell_8 rwl0 wwl0 cws0 rbl8 rblb8 wbl8 wblb8 vdd 0 sacram_cell
xcell_9 rwl0 wwl0 cws1 rbl9 rblb9 wbl9 wblb9 vdd 0 sacram_cell
xcell_10 rwl0 wwl0 cws2 rbl10 rblb10 wbl10 wblb10 vdd 0 sacram_cell
xcell_11 rwl0 wwl0 cws3 rbl11 rblb11 wbl11 wblb11 vdd 0 sacram_cell
xcell_12 rwl0 wwl0 cws0 rbl12 rblb12 wbl12 wblb12 vdd 0 sacram_cell
xcell_13 rwl0 wwl0 cws1 rbl13 rblb13 wbl13 wblb13 vdd 0 sacram_cell
xcell_14 rwl0 wwl0 cws2 rbl14 rblb14 wbl14 wblb14 vdd 0 sacram_cell
xcell_15 rwl0 wwl0 cws3 rbl15 rblb15 wbl15 wblb15 vdd 0 sacram_cell
.ic v(xcell_0.q)={vdd} v(xcell_0.qb)=0 v(xcell_1.q)={vdd} v(xcell_1.qb)=0
.ic v(xcell_2.q)={vdd} v(xcell_2.qb)=0 v(xcell_3.q)={vdd} v(xcell_3.qb)=0
.ic v(xcell_4.q)={vdd} v(xcell_4.qb)=0 v(xcell_5.q)={vdd} v(xcell_5.qb)=0
.ic v(xcell_6.q)={vdd} v(xcell_6.qb)=0 v(xcell_7.q)={vdd} v(xcell_7.qb)=0
.ic v(xcell_8.q)={vdd} v(xcell_8.qb)=0 v(xcell_9.q)={vdd} v(xcell_9.qb)=0
.ic v(xcell_10.q)={vdd} v(xcell_10.qb)=0 v(xcell_11.q)={vdd} v(xcell_11.qb)=0
.ic v(xcell_12.q)={vdd} v(xcell_12.qb)=0 v(xcell_13.q)={vdd} v(xcell_13.qb)=0
.ic v(xcell_14.q)={vdd} v(xcell_14.qb)=0 v(xcell_15.q)={vdd} v(xcell_15.qb)=0

* COLUMN PRECHARGE
xpre_0 pre_n wpre_n rbl0 rblb0 wbl0 wblb0 vdd 0 sacram_precharge
xpre_1 pre_n wpre_n rbl1 rblb1 wbl1 wblb1 vdd 0 sacram_precharge
xpre_2 pre_n wpre_n rbl2 rblb2 wbl2 wblb2 vdd 0 sacram_precharge
xpre_3 pre_n wpre_n rbl3 rblb3 wbl3 wblb3 vdd 0 sacram_precharge
xpre_4 pre_n wpre_n rbl4 rblb4 wbl4 wblb4 vdd 0 sacram_precharge
xpre_5 pre_n wpre_n rbl5 rblb5 wbl5 wblb5 vdd 0 sacram_precharge
xpre_6 pre_n wpre_n rbl6 rblb6 wbl6 wblb6 vdd 0 sacram_precharge
xpre_7 pre_n wpre_n rbl7 rblb7 wbl7 wblb7 vdd 0 sacram_precharge
xpre_8 pre_n wpre_n rbl8 rblb8 wbl8 wblb8 vdd 0 sacram_precharge
xpre_9 pre_n wpre_n rbl9 rblb9 wbl9 wblb9 vdd 0 sacram_precharge
xpre_10 pre_n wpre_n rbl10 rblb10 wbl10 wblb10 vdd 0 sacram_precharge
xpre_11 pre_n wpre_n rbl11 rblb11 wbl11 wblb11 vdd 0 sacram_precharge
xpre_12 pre_n wpre_n rbl12 rblb12 wbl12 wblb12 vdd 0 sacram_precharge
xpre_13 pre_n wpre_n rbl13 rblb13 wbl13 wblb13 vdd 0 sacram_precharge
xpre_14 pre_n wpre_n rbl14 rblb14 wbl14 wblb14 vdd 0 sacram_precharge
xpre_15 pre_n wpre_n rbl15 rblb15 wbl15 wblb15 vdd 0 sacram_precharge

* WRITE DRIVERS
xwrite3 wdrv d3 cws3 cws2 cws1 cws0 wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 vdd 0 sacram_write
xwrite2 wdrv d2 cws3 cws2 cws1 cws0 wbl11 wbl10 wbl9 wbl8 wblb11 wblb10 wblb9 wblb8 vdd 0 sacram_write
xwrite1 wdrv d1 cws3 cws2 cws1 cws0 wbl7 wbl6 wbl5 wbl4 wblb7 wblb6 wblb5 wblb4 vdd 0 sacram_write
xwrite0 wdrv d0 cws3 cws2 cws1 cws0 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 vdd 0 sacram_write

* WRITE WORDLINE DRIVER
* Row 0's gate and driver as sized in sacram_rowdec, with the decoded select tied high, since the
* other fifteen rows and the read drivers only hold their lines low. rwl0 is held low by a source.
xwg_na wwl0_n wren wwl0_m 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
xwg_nb wwl0_m vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
xwg_pa wwl0_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xwg_pb wwl0_n vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xwd_n wwl0 wwl0_n 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwd_p wwl0 wwl0_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrwl0 rwl0 0 0

* COLUMN SELECT DRIVERS
* Gate and driver of each select as sized in sacram_ctrl, with the enable tied high.
.subckt select_driver select out vdd vss
xna out_n vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
xnb mid select vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
xpa out_n vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpb out_n select vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xdn out out_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp out out_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
xsel0 cs0 cws0 vdd 0 select_driver
xsel1 cs1 cws1 vdd 0 select_driver
xsel2 cs2 cws2 vdd 0 select_driver
xsel3 cs3 cws3 vdd 0 select_driver

* REST OF THE ARRAY, BENCH STAND-IN
* Fifteen more rows on each write bitline: their write-column drains and 60 um of wire.
.param rest_load=16f
cw_wbl0 wbl0 0 {rest_load}
cw_wbl1 wbl1 0 {rest_load}
cw_wbl2 wbl2 0 {rest_load}
cw_wbl3 wbl3 0 {rest_load}
cw_wbl4 wbl4 0 {rest_load}
cw_wbl5 wbl5 0 {rest_load}
cw_wbl6 wbl6 0 {rest_load}
cw_wbl7 wbl7 0 {rest_load}
cw_wbl8 wbl8 0 {rest_load}
cw_wbl9 wbl9 0 {rest_load}
cw_wbl10 wbl10 0 {rest_load}
cw_wbl11 wbl11 0 {rest_load}
cw_wbl12 wbl12 0 {rest_load}
cw_wbl13 wbl13 0 {rest_load}
cw_wbl14 wbl14 0 {rest_load}
cw_wbl15 wbl15 0 {rest_load}
cw_wwl0 wwl0 0 12f
* Each select: the write-column gates of the other 60 cells (0.75 fF each) and 340 um of wire.
.param rest_select=141f
cw_cws0 cws0 0 {rest_select}
cw_cws1 cws1 0 {rest_select}
cw_cws2 cws2 0 {rest_select}
cw_cws3 cws3 0 {rest_select}

* CONTROL, AS THE WRITE PULSE ORDERS IT
* History from 1 ns: every column select and the drivers pull all write bitlines low with the
* wordline off, then the selects fall first, so every middle node is left at 0 V.
* Word write from 10 ns: precharge off, select 0 and drivers on, wordline pulse, drivers off,
* precharge on, select 0 off.
vpre pre_n_source 0 0
rpre pre_n_source pre_n 1k
vwpre wpre_n_source 0 pwl(0 0 1n 0 1.15n {vdd} 6n {vdd} 6.15n 0 10n 0 10.15n {vdd} 17n {vdd} 17.15n 0)
rwpre wpre_n_source wpre_n 1k
vcs0 cs0_source 0 pwl(0 0 1.5n 0 1.65n {vdd} 4n {vdd} 4.15n 0 10.5n 0 10.65n {vdd} 19n {vdd} 19.15n 0)
rcs0 cs0_source cs0 1k
vcs1 cs1_source 0 pwl(0 0 1.5n 0 1.65n {vdd} 4n {vdd} 4.15n 0)
rcs1 cs1_source cs1 1k
vcs2 cs2_source 0 pwl(0 0 1.5n 0 1.65n {vdd} 4n {vdd} 4.15n 0)
rcs2 cs2_source cs2 1k
vcs3 cs3_source 0 pwl(0 0 1.5n 0 1.65n {vdd} 4n {vdd} 4.15n 0)
rcs3 cs3_source cs3 1k
vwdrv wdrv_source 0 pwl(0 0 1.5n 0 1.65n {vdd} 5n {vdd} 5.15n 0 10.5n 0 10.65n {vdd} 16n {vdd} 16.15n 0)
rwdrv wdrv_source wdrv 1k
vwren wren_source 0 pwl(0 0 11n 0 11.15n {vdd} 15.5n {vdd} 15.65n 0)
rwren wren_source wren 1k
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0

.save v(wwl0) v(xcell_0.q) v(xcell_1.q) v(xcell_2.q) v(xcell_3.q) v(xcell_4.q) v(xcell_5.q) v(xcell_6.q) v(xcell_7.q)
+ v(xcell_8.q) v(xcell_9.q) v(xcell_10.q) v(xcell_11.q) v(xcell_12.q) v(xcell_13.q) v(xcell_14.q) v(xcell_15.q)

* Bypass left the nominal tt droop within 0.01 mV
.option klu bypass=1
* The run stops at 20 ns, since nothing after the droop window is measured. The window closed by
* 18.3 ns at tt and 18.8 ns at ss_cold.
* droop.py fails a run that ends before its window closes.
.control
set num_threads=1
tran 0.02n 20n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata cells.txt v(wwl0) v(xcell_0.q) v(xcell_1.q) v(xcell_2.q) v(xcell_3.q) v(xcell_4.q) v(xcell_5.q) v(xcell_6.q) v(xcell_7.q) v(xcell_8.q) v(xcell_9.q) v(xcell_10.q) v(xcell_11.q) v(xcell_12.q) v(xcell_13.q) v(xcell_14.q) v(xcell_15.q)
.endc
.end
