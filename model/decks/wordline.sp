model stage 1: clock to replica read wordline

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK AND CONTROL
* An idle edge at 20 ns loads the registers, the read of word 0 comes at 40 ns.
vclk clk_s 0 pwl(0 0 20n 0 20.15n {vdd} 30n {vdd} 30.15n 0 40n 0 40.15n {vdd} 50n {vdd} 50.15n 0)
rclk clk_s clk 1k
vcen cen_s 0 pwl(0 {vdd} 30n {vdd} 30.15n 0)
rcen cen_s cen 1k
vwen wen_s 0 {vdd}
rwen wen_s wen 1k
vready ready_s 0 pwl(0 0 5n 0 5.15n {vdd})
rready ready_s ready 1k
vpre_en pre_en_s 0 pwl(0 0 5n 0 5.15n {vdd})
rpre_en pre_en_s pre_en 1k
vlow low 0 0
ra5 low a5 1k
ra4 low a4 1k
ra3 low a3 1k
ra2 low a2 1k
ra1 low a1 1k
ra0 low a0 1k
rd3 low d3 1k
rd2 low d2 1k
rd1 low d1 1k
rd0 low d0 1k

* CONTROL AND ROW DECODER
xctrl clk cen wen a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 ready pre_en sae_rep
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ ra3 ra2 ra1 ra0 rden wren pre_n wpre_n cws3 cws2 cws1 cws0 sae3 sae2 sae1 sae0
+ wdrv wd3 wd2 wd1 wd0 q3 q2 q1 q0 0 vdd vdd 0 sacram_ctrl
xrow ra3 ra2 ra1 ra0 rden wren
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rrwl 0 vdd 0 sacram_rowdec

* REPLICA ON RRWL AND PRE_N
xrep rrwl pre_n sae_rep vdd 0 sacram_replica

* PRECHARGE GATES ON PRE_N
* Bitlines sit at vdd until the wordline opens, so they are tied there.
xpre0 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre1 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre2 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre3 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre4 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre5 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre6 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre7 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre8 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre9 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre10 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre11 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre12 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre13 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre14 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge
xpre15 pre_n wpre_n vdd vdd vdd vdd vdd 0 sacram_precharge

* WIRE AND GATE LOADS
* Wordlines: 16 cells of two read or write gates (24 fF) and 102 um of wire. The rest as in the core and
* the top level.
crwl0 rwl0 0 51f
crwl1 rwl1 0 51f
crwl2 rwl2 0 51f
crwl3 rwl3 0 51f
crwl4 rwl4 0 51f
crwl5 rwl5 0 51f
crwl6 rwl6 0 51f
crwl7 rwl7 0 51f
crwl8 rwl8 0 51f
crwl9 rwl9 0 51f
crwl10 rwl10 0 51f
crwl11 rwl11 0 51f
crwl12 rwl12 0 51f
crwl13 rwl13 0 51f
crwl14 rwl14 0 51f
crwl15 rwl15 0 51f
cwwl0 wwl0 0 49f
cwwl1 wwl1 0 49f
cwwl2 wwl2 0 49f
cwwl3 wwl3 0 49f
cwwl4 wwl4 0 49f
cwwl5 wwl5 0 49f
cwwl6 wwl6 0 49f
cwwl7 wwl7 0 49f
cwwl8 wwl8 0 49f
cwwl9 wwl9 0 49f
cwwl10 wwl10 0 49f
cwwl11 wwl11 0 49f
cwwl12 wwl12 0 49f
cwwl13 wwl13 0 49f
cwwl14 wwl14 0 49f
cwwl15 wwl15 0 49f
cw_pre_n pre_n 0 20.5f
cwpre wpre_n 0 20.5f
ccws0 cws0 0 157f
ccws1 cws1 0 157f
ccws2 cws2 0 157f
ccws3 cws3 0 157f
csae0 sae0 0 20.5f
csae1 sae1 0 20.5f
csae2 sae2 0 20.5f
csae3 sae3 0 20.5f
crden rden 0 22.8f
cwren wren 0 22.8f
csae_rep sae_rep 0 3f
cra3 ra3 0 3f
cra2 ra2 0 3f
cra1 ra1 0 3f
cra0 ra0 0 3f
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f

.option klu
.control
set num_threads=1
save v(clk) v(rrwl) v(rwl0) v(sae_rep)
tran 50p 52n
linearize
set wr_singlescale
set wr_vecnames
wrdata wordline.txt v(clk) v(rrwl) v(rwl0) v(sae_rep)
.endc
.end
