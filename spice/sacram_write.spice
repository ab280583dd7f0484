.subckt sacram_write wdrv d cws3 cws2 cws1 cws0 wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 vdd vss

* DATA INVERTER
xdin dn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min
xdip dn d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ off the access path

* WRITE 0 GATE
xz0na z0n wdrv z0m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ stack of two
xz0nb z0m dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ stack of two
xz0pa z0n wdrv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ releases the driver quickly
xz0pb z0n dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ releases the driver quickly
xg0n g0 z0n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ turns the pull-down off fast
xg0p g0 z0n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ drives the 2 um pull-down gate

* WRITE 1 GATE
xz1na z1n wdrv z1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ stack of two
xz1nb z1m d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ stack of two
xz1pa z1n wdrv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ releases the driver quickly
xz1pb z1n d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ releases the driver quickly
xg1n g1 z1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ turns the pull-down off fast
xg1p g1 z1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ drives the 2 um pull-down gate

* PULL-DOWNS
* No pull-up on the shared nodes: a released driver leaves the bitlines to the precharge.
xdrv0 wc g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds wbl well below the cell trip through the mux
xdrv1 wcb g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds wblb well below the cell trip through the mux

* COLUMN MUX
xm0 wbl0 cws0 wc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xm1 wbl1 cws1 wc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xm2 wbl2 cws2 wc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xm3 wbl3 cws3 wc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xmb0 wblb0 cws0 wcb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xmb1 wblb1 cws1 wcb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xmb2 wblb2 cws2 wcb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down
xmb3 wblb3 cws3 wcb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pull-down

.ends
