write_margin: write bitline level at which row 0, column 0 of the tile flips

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TILE
xtile vss vss vss vss vss vss vss wwl0 vss cws0 vss vdd vss rbl1 rbl0 rblb1 rblb0 wbl1 wbl0 wblb1 wblb0 set0 reset0 vdd vdd vss sacram_tile

* WRITE DEVICES ON
vwwl0 wwl0_drive 0 pwl(0 0 2n 0 2.15n {vdd})
rwwl0 wwl0_drive wwl0 200
vcws0 cws0_drive 0 pwl(0 0 2n 0 2.15n {vdd})
rcws0 cws0_drive cws0 200

* BITLINE RAMPS
* A strong write of 1 sets the start, then wbl0 and wblb0 fall in turn at 1 mV/ns.
vwbl0 wbl0_drive 0 pwl(0 {vdd} 30n {vdd} 1030n 0 1040n 0 1050n {vdd})
rwbl0 wbl0_drive wbl0 100
vwblb0 wblb0_drive 0 pwl(0 {vdd} 5n {vdd} 5.15n 0 15n 0 15.15n {vdd} 1100n {vdd} 2100n 0)
rwblb0 wblb0_drive wblb0 100

* REST OF THE COLUMNS
rrbl1 rbl1 vdd 100k
rrblb1 rblb1 vdd 100k
rwbl1 wbl1 vdd 100k
rwblb1 wblb1 vdd 100k
cset0 set0 vss 5f
creset0 reset0 vss 5f

* The flip level falls as the ramp gets faster, since the cell settles slowly near its trip point.
* Writing 0 at tt, seed 1, it read 412 mV at 0.1 mV/ns, 346 mV at 1 mV/ns and 249 mV at 10 mV/ns,
* so the ramps stay at 1 mV/ns. A DC sweep cannot stand in for them, because under signoff's
* HSPICE compatibility every sweep point is solved afresh and the cell does not keep its state.
* The 10 ns step limit and bypass moved the means of 200 seeds at tt by less than 1 mV.
.option klu bypass=1
.control
set num_threads=1
save v(xtile.xcell_r0c0_q) v(xtile.xcell_r0c0_qb) v(wbl0) v(wblb0)
tran 0.5n 2100n 0 10n
let state = v(xtile.xcell_r0c0_q) - v(xtile.xcell_r0c0_qb)
meas tran flip0 find v(wbl0) when state=0 fall=1 td=30n
meas tran flip1 find v(wblb0) when state=0 rise=1 td=1100n
let write0 = flip0 * 1000
let write1 = flip1 * 1000
let margin = write0
if write1 < write0
  let margin = write1
end
echo "write0_mv = $&write0"
echo "write1_mv = $&write1"
echo "margin_mv = $&margin"
.endc
.end
