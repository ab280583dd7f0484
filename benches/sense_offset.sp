sense_offset: input split at which the tile's sense amplifier changes its decision

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TILE, ROWS OFF, PRECHARGE OFF
xtile vss vss vss vss vss vss vss vss vss vss vdd vdd sae0 rbl1 rbl0 rblb1 rblb0 wbl1 wbl0 wblb1 wblb0 set0 reset0 vdd vdd vss sacram_tile

* INPUTS
* The pair sits 50 mV under vdd, where a read leaves the bitlines. Each half of the split is a
* source in series with the common level, so that alter sets it without a reset of the netlist.
vcommon common 0 {vdd - 0.05}
vhalf_p rbl0_drive common 0
rrbl0 rbl0_drive rbl0 1k
vhalf_n common rblb0_drive 0
rrblb0 rblb0_drive rblb0 1k

* SENSE ENABLE
* The operating point is already the precharged state, so sae rises at 0.2 ns. The decision is still
* read 3 ns after the edge, because within 0.5 mV of its offset the amplifier takes about 3 ns to resolve.
vsae0 sae0_drive 0 pwl(0 0 0.2n 0 0.35n {vdd})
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
* Eight steps leave a 0.78 mV interval, a tenth of the offset sigma. Against a 10 ps step, 20 ps
* moved no offset of 20 seeds by more than 0.05 mV.
set low = -0.1
set high = 0.1
let step = 0
while step < 8
  let middle = ($low + $high) / 2
  let half = middle / 2
  alter vhalf_p dc = half
  alter vhalf_n dc = half
  set middle = $&middle
  tran 20p 3.2n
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
alter vhalf_p dc = 0.05
alter vhalf_n dc = 0.05
tran 20p 3.2n
let decision = (v(set0)[length(v(set0)) - 1] - v(reset0)[length(v(reset0)) - 1]) / v(vdd)[length(v(vdd)) - 1]
set top = $&decision
alter vhalf_p dc = -0.05
alter vhalf_n dc = -0.05
tran 20p 3.2n
let decision = (v(set0)[length(v(set0)) - 1] - v(reset0)[length(v(reset0)) - 1]) / v(vdd)[length(v(vdd)) - 1]
set bottom = $&decision

if $top > 0.5 and $bottom < -0.5
  echo "offset_mv = $offset"
else
  echo "no decision change within +-100 mV: set0 - reset0 at $top and $bottom of vdd"
end
.endc
.end
