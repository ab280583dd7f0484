sacram_header switching and retention

* SUPPLIES
vvdd vdd 0 {vdd}
vvret vret 0 {vret}

* CONTROL
* arr_on falls at 200 ns (entry) and rises at 2.2 us (wake), 150 ps edges through 2 kohm
vctl ctl 0 pwl(0 {vdd} 200n {vdd} 200.15n 0 2200n 0 2200.15n {vdd})
rctl ctl arr_on 2k

xdut arr_on vdd vret vdda 0 sacram_header

* ARRAY STAND-IN
* Bench stand-in for 256 cells: their capacitance on vdda, and a leak a little above the
* retention budget (0.7 uA at 0.7 V).
carray vdda 0 2p
rarray vdda 0 1meg

.control
set num_threads=1
save v(arr_on) v(vdda) v(vdd) v(vret) i(vvdd) i(vvret) @m.xdut.xactive.msky130_fd_pr__pfet_01v8[id] @m.xdut.xretain.msky130_fd_pr__pfet_01v8_lvt[id]
tran 50p 2500n

let supply = v(vdd)
meas tran vdd_level avg supply from=100n to=190n

* WAKE SETTLING
let settle_error = v(vdda) - 0.95 * v(vdd)
meas tran t_wake when v(arr_on)=0.5 rise=1 from=2100n
meas tran t_settled when settle_error=0 rise=1 from=2200n
let wake_ns = (t_settled - t_wake) * 1e9
if t_settled < 2200n
  echo "settle measure failed"
  quit 1
end

* RETENTION
meas tran vdda_ret avg v(vdda) from=1700n to=2190n
let iret = -i(vvret)
let idd = -i(vvdd)
meas tran iret_avg avg iret from=1700n to=2190n
meas tran idd_avg avg idd from=1700n to=2190n

* ENTRY CHARGE
* Charge that vret sinks on entry, less what the leak stand-in draws meanwhile.
let isink = i(vvret)
meas tran q_sink integ isink from=199n to=1700n
let vret_entry_pc = (q_sink + iret_avg * 1501n) * 1e12

* OVERLAP
* Shoot-through is the current that passes both switches at once, from vdd through vdda into
* vret: the smaller switch current while vdda is above vret. The device currents carry no
* sign after source and drain swap, so the direction comes from the node voltages.
let i_active = abs(@m.xdut.xactive.msky130_fd_pr__pfet_01v8[id])
let i_retain = abs(@m.xdut.xretain.msky130_fd_pr__pfet_01v8_lvt[id]) * (v(vdda) gt v(vret))
let through = (i_active + i_retain - abs(i_active - i_retain)) / 2
meas tran overlap_entry max through from=199n to=400n
meas tran overlap_wake max through from=2199n to=2400n

let vdda_retention_mv = vdda_ret * 1000
let vret_retention_ua = iret_avg * 1e6
let vdd_retention_ua = idd_avg * 1e6
let overlap_entry_ua = overlap_entry * 1e6
let overlap_wake_ua = overlap_wake * 1e6
echo "wake_ns = $&wake_ns"
echo "vdda_retention_mv = $&vdda_retention_mv"
echo "vret_retention_ua = $&vret_retention_ua"
echo "vdd_retention_ua = $&vdd_retention_ua"
echo "overlap_entry_ua = $&overlap_entry_ua"
echo "overlap_wake_ua = $&overlap_wake_ua"
echo "vret_entry_pc = $&vret_entry_pc"
.endc
.end
