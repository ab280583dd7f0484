model: cell read current

* SUPPLIES
vdd vdd 0 {vdd}

* CELL HOLDING 0, READ WORDLINE ON, BITLINES HELD AT THE PRECHARGE LEVEL
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
vrblb rblb 0 {vdd}
xcell rwl 0 0 rbl rblb vdd vdd vdd 0 sacram_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
save i(vrbl) i(vrblb) v(xcell.q)
tran 10p 2n
let current = -i(vrbl)
let other = -i(vrblb)
let cell_ua = current[length(current) - 1] * 1e6
let other_ua = other[length(other) - 1] * 1e6
echo "cell_ua = $&cell_ua"
echo "cell_off_ua = $&other_ua"
.endc
.end
