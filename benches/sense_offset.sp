sense_offset: input split at which the tile's sense amplifier changes its decision

.param split = 0

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TILE, ROWS OFF, PRECHARGE OFF
xtile vss vss vss vss vss vss vss vss vss vss vdd vdd sae0 rbl1 rbl0 rblb1 rblb0 wbl1 wbl0 wblb1 wblb0 set0 reset0 vdd vdd vss sacram_tile

* INPUTS
* The pair sits 50 mV under vdd, where a read leaves the bitlines.
vrbl0 rbl0_drive 0 {vdd - 0.05 + split / 2}
rrbl0 rbl0_drive rbl0 1k
vrblb0 rblb0_drive 0 {vdd - 0.05 - split / 2}
rrblb0 rblb0_drive rblb0 1k
vsae0 sae0_drive 0 pwl(0 0 2n 0 2.15n {vdd})
rsae0 sae0_drive sae0 200

* REST OF THE COLUMNS
rrbl1 rbl1 vdd 100k
rrblb1 rblb1 vdd 100k
rwbl1 wbl1 vdd 100k
rwblb1 wblb1 vdd 100k
rwbl0 wbl0 vdd 100k
rwblb0 wblb0 vdd 100k
cset0 set0 vss 5f
creset0 reset0 vss 5f

.control
set num_threads=1
save v(set0) v(reset0) v(vdd)

* BISECTION OVER +-100 MV
* Bounds are kept as shell variables, since vectors stay in the plot of their run.
set low = -0.1
set high = 0.1
let step = 0
while step < 12
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam split = $middle
  reset
  tran 10p 5n
  let decision = (v(set0)[length(v(set0)) - 1] - v(reset0)[length(v(reset0)) - 1]) / v(vdd)[length(v(vdd)) - 1]
  if decision > 0
    set high = $middle
  else
    set low = $middle
  end
  let step = step + 1
end
let offset = ($low + $high) / 2 * 1000
set offset = $&offset

* ENDS OF THE RANGE
alterparam split = 0.1
reset
tran 10p 5n
let decision = (v(set0)[length(v(set0)) - 1] - v(reset0)[length(v(reset0)) - 1]) / v(vdd)[length(v(vdd)) - 1]
set top = $&decision
alterparam split = -0.1
reset
tran 10p 5n
let decision = (v(set0)[length(v(set0)) - 1] - v(reset0)[length(v(reset0)) - 1]) / v(vdd)[length(v(vdd)) - 1]
set bottom = $&decision

if $top > 0.5 and $bottom < -0.5
  echo "offset_mv = $offset"
else
  echo "no decision change within +-100 mV: set0 - reset0 at $top and $bottom of vdd"
end
.endc
.end
