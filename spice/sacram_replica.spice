.subckt sacram_replica rrwl pre_n sae_rep vdd vss

* PRECHARGE
xpre rbl_rep pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as a column's precharge
xequ rbl_rep vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off, drain load of the equalizer

* DISCHARGE STACKS
* Six stacks trip the inverter when a 16-cell column has split by 133 mV (fs_hot)
* to 281 mV (sf_cold) at 1.0 V. Three stacks tripped at 370 to 510 mV, because the
* replica swing to the trip point is several times the wanted split.
xacc0 rbl_rep rrwl rep0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ cell read access
xdrv0 rep0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, always on
xacc1 rbl_rep rrwl rep1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ cell read access
xdrv1 rep1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, always on
xacc2 rbl_rep rrwl rep2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ cell read access
xdrv2 rep2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, always on
xacc3 rbl_rep rrwl rep3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ cell read access
xdrv3 rep3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, always on
xacc4 rbl_rep rrwl rep4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ cell read access
xdrv4 rep4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, always on
xacc5 rbl_rep rrwl rep5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ cell read access
xdrv5 rep5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, always on

* IDLE ROWS
xload6 rbl_rep vss rep6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff6 rep6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload7 rbl_rep vss rep7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff7 rep7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload8 rbl_rep vss rep8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff8 rep8 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload9 rbl_rep vss rep9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff9 rep9 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload10 rbl_rep vss rep10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff10 rep10 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload11 rbl_rep vss rep11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff11 rep11 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload12 rbl_rep vss rep12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff12 rep12 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload13 rbl_rep vss rep13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff13 rep13 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload14 rbl_rep vss rep14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff14 rep14 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive
xload15 rbl_rep vss rep15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ drain load of an idle row
xoff15 rep15 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive

* DUMMY READ ROW
* rrwl carries what a read wordline carries: one read stack a side for each of 16 cells.
xdon6 vss rrwl don6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond6 don6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon7 vss rrwl don7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond7 don7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon8 vss rrwl don8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond8 don8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon9 vss rrwl don9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond9 don9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon10 vss rrwl don10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond10 don10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon11 vss rrwl don11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond11 don11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon12 vss rrwl don12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond12 don12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon13 vss rrwl don13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond13 don13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon14 vss rrwl don14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond14 don14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdon15 vss rrwl don15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ conducting side, parked at vss
xdond15 don15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, on
xdoff0 vdd rrwl doff0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd0 doff0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff1 vdd rrwl doff1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd1 doff1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff2 vdd rrwl doff2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd2 doff2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff3 vdd rrwl doff3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd3 doff3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff4 vdd rrwl doff4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd4 doff4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff5 vdd rrwl doff5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd5 doff5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff6 vdd rrwl doff6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd6 doff6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff7 vdd rrwl doff7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd7 doff7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff8 vdd rrwl doff8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd8 doff8 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff9 vdd rrwl doff9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd9 doff9 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff10 vdd rrwl doff10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd10 doff10 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff11 vdd rrwl doff11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd11 doff11 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff12 vdd rrwl doff12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd12 doff12 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff13 vdd rrwl doff13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd13 doff13 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff14 vdd rrwl doff14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd14 doff14 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
xdoff15 vdd rrwl doff15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ idle side on a precharged bitline
xdoffd15 doff15 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ cell read drive, off
cwire_rrwl rrwl vss 26.62f $ 102 um, as a read wordline

* WIRE AND SENSE LOAD
cwire rbl_rep vss 20.80f $ 104 um of bitline
xsense_load vdd rbl_rep vdd vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sense input gate, drains precharged

* TRIP INVERTER
xinv_p sae_rep rbl_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up: trips early in the fall
xinv_n sae_rep rbl_rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down holds sae_rep low at precharge

.ends
