sacram always-on blocks in retention, each on a supply source of its own
.include $ROOT/build/sacram_seq.spice

* STATE
* Each block sits as it does in retention: the sequencer in RET with pd high, the header and the
* periphery switch off, the control with its periphery supply at 0 V and hold high. The clock runs
* at 25 MHz for 50 cycles and then stays low.
vclk clk_s 0 pulse(0 {vdd} 20n 150p 150p 19.85n 40n 50)
rclk clk_s clk 1k

* SEQUENCER
vseq vdd_seq 0 {vdd}
xseq clk vdd_seq vdd_seq 0 0 arr_on pre_en ready run vdd_seq 0 sacram_seq
carr arr_on 0 8f $ header and switch inputs and wire
cpre pre_en 0 10f $ control input and wire
cready ready 0 10f $ control input and wire
crun run 0 6f $ hold inverter and wire

* HEADER
vheader vdd_header 0 {vdd}
vret vret 0 {vret}
xheader 0 vdd_header vret vdda 0 sacram_header
cvdda vdda 0 100p $ the array's supply net

* PERIPHERY SWITCH
vswitch vdd_switch 0 {vdd}
xpsw 0 0 vdd_switch vddp hold_switch 0 sacram_pswitch
cvddp vddp 0 10p $ the periphery's supply net

* CONTROL, Q LATCHES AND DRIVERS
vctrl vdd_ctrl 0 {vdd}
xctrl clk 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 vdd_ctrl vdd_ctrl 0 0 sacram_ctrl
cq3 q3 0 20f
cq2 q2 0 20f
cq1 q1 0 20f
cq0 q0 0 20f

.option klu
.tran 1n 3200n 0 1n
.save i(vseq) i(vheader) i(vret) i(vswitch) i(vctrl)

.control
set num_threads=1
run

* Clock running: 25 whole cycles from 1000 ns; stopped: the last 1000 ns
meas tran seq_running avg i(vseq) from=1000n to=2000n
meas tran header_running avg i(vheader) from=1000n to=2000n
meas tran vret_running avg i(vret) from=1000n to=2000n
meas tran switch_running avg i(vswitch) from=1000n to=2000n
meas tran ctrl_running avg i(vctrl) from=1000n to=2000n
meas tran seq_stopped avg i(vseq) from=2200n to=3200n
meas tran header_stopped avg i(vheader) from=2200n to=3200n
meas tran vret_stopped avg i(vret) from=2200n to=3200n
meas tran switch_stopped avg i(vswitch) from=2200n to=3200n
meas tran ctrl_stopped avg i(vctrl) from=2200n to=3200n

let seq_running_ua = -seq_running * 1e6
let header_running_ua = -(header_running + vret_running) * 1e6
let switch_running_ua = -switch_running * 1e6
let ctrl_running_ua = -ctrl_running * 1e6
let seq_stopped_ua = -seq_stopped * 1e6
let header_stopped_ua = -(header_stopped + vret_stopped) * 1e6
let switch_stopped_ua = -switch_stopped * 1e6
let ctrl_stopped_ua = -ctrl_stopped * 1e6
echo "seq_running_ua = $&seq_running_ua"
echo "header_running_ua = $&header_running_ua"
echo "switch_running_ua = $&switch_running_ua"
echo "ctrl_running_ua = $&ctrl_running_ua"
echo "seq_stopped_ua = $&seq_stopped_ua"
echo "header_stopped_ua = $&header_stopped_ua"
echo "switch_stopped_ua = $&switch_stopped_ua"
echo "ctrl_stopped_ua = $&ctrl_stopped_ua"
.endc
.end
