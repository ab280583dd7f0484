sacram_seq synthesized netlist from reset to ready

.include $ROOT/build/sacram_seq.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvret vret 0 {vret}

* STIMULUS
* 25 MHz clock with rising edges at 20 ns + 40k ns, 150 ps edges. rst_n is released at
* 110 ns and pd falls at 310 ns, 10 ns after an edge, so the first edge that sees it is at 340 ns.
vclk clk_src 0 pulse(0 {vdd} 20n 150p 150p 19.85n 40n)
vrst rst_src 0 pwl(0 0 110n 0 110.15n {vdd})
vpd pd_src 0 pwl(0 {vdd} 310n {vdd} 310.15n 0)
vset1 settle1_src 0 0
vset0 settle0_src 0 0
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rpd pd_src pd 1k
rset1 settle1_src settle1 1k
rset0 settle0_src settle0 1k

xseq clk rst_n pd settle1 settle0 arr_on pre_en ready vdd 0 sacram_seq

* LOADS
xheader arr_on vdd vret vdda 0 sacram_header
carray vdda 0 2p $ bench stand-in for the array
rarray vdda 0 1meg $ bench stand-in for the array leak
cpre pre_en 0 10f $ stand-in for the control block input and its wire
cready ready 0 10f $ stand-in for the control block input and its wire

.control
set num_threads=1
save v(clk) v(pd) v(arr_on) v(pre_en) v(ready) v(vdd)
tran 50p 600n

meas tran vdd_level avg v(vdd) from=10n to=100n
let half = vdd_level / 2

* Every output must be low through reset and until pd falls.
meas tran arr_on_early max v(arr_on) from=20n to=330n
meas tran pre_en_early max v(pre_en) from=20n to=330n
meas tran ready_early max v(ready) from=20n to=330n
let early = max(max(arr_on_early, pre_en_early), ready_early)
if early > half
  echo "an output rose before pd fell"
  quit 1
end

let t_arr_on = 0
let t_pre_en = 0
let t_ready = 0
meas tran t_arr_on when v(arr_on)=$&half rise=1 from=320n
meas tran t_pre_en when v(pre_en)=$&half rise=1 from=320n
meas tran t_ready when v(ready)=$&half rise=1 from=320n
if t_arr_on < 320n or t_pre_en < 320n or t_ready < 320n
  echo "an output never rose"
  quit 1
end

* Cycles are counted in rising clock edges from the first one that sees pd low.
let arr_on_cycles = floor((t_arr_on - 340n) / 40n) + 1
let pre_en_cycles = floor((t_pre_en - 340n) / 40n) + 1
let ready_cycles = floor((t_ready - 340n) / 40n) + 1
let clk_to_ready_ns = (t_ready - 340n - (ready_cycles - 1) * 40n) * 1e9
echo "arr_on_cycles = $&arr_on_cycles"
echo "pre_en_cycles = $&pre_en_cycles"
echo "ready_cycles = $&ready_cycles"
echo "clk_to_ready_ns = $&clk_to_ready_ns"
.endc
.end
