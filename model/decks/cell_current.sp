model: cell read current, row 0 column 0 of the tile

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* ROW 0 READ WORDLINE ON, COLUMN 0 BITLINES HELD AT THE PRECHARGE LEVEL
* Row 0 holds 0 and pulls rbl0. Rows 1 to 3 hold 1, as the idle rows of the read-margin bench.
vrwl0 rwl0 0 {vdd}
vrbl0 rbl0 0 {vdd}
vrblb0 rblb0 0 {vdd}
xtile vss vss vss rwl0 vss vss vss vss vss vss vdd vdd vss
+ vdd rbl0 vdd rblb0 vdd vdd vdd vdd set0 reset0 vdd vdd vss sacram_tile
cset0 set0 vss 5f
creset0 reset0 vss 5f
.ic v(xtile.xcell_r0c0_q)=0 v(xtile.xcell_r0c0_qb)={vdd}
.ic v(xtile.xcell_r1c0_q)={vdd} v(xtile.xcell_r1c0_qb)=0
.ic v(xtile.xcell_r2c0_q)={vdd} v(xtile.xcell_r2c0_qb)=0
.ic v(xtile.xcell_r3c0_q)={vdd} v(xtile.xcell_r3c0_qb)=0

.control
set num_threads=1
save i(vrbl0) i(vrblb0) v(xtile.xcell_r0c0_q) v(xtile.xcell_r0c0_qb)
tran 10p 2n
let current = -i(vrbl0)
let other = -i(vrblb0)
let q_end = v(xtile.xcell_r0c0_q)
let qb_end = v(xtile.xcell_r0c0_qb)
let cell_ua = current[length(current) - 1] * 1e6
let other_ua = other[length(other) - 1] * 1e6
let cell_q = q_end[length(q_end) - 1]
let cell_qb = qb_end[length(qb_end) - 1]
echo "cell_ua = $&cell_ua"
echo "cell_off_ua = $&other_ua"
echo "cell_q_v = $&cell_q"
echo "cell_qb_v = $&cell_qb"
.endc
.end
