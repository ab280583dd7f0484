.subckt sacram_sense sae rbl rblb set reset vdd vss

* TAIL AND INPUT PAIR
xtail tail sae vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: full drive with sae at 1.0 V
xin_p dp rbl tail vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 each: offset sigma
xin_n dn rblb tail vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 each: offset sigma

* CROSS-COUPLED LATCH
* outn falls when rbl is the higher
xlat_nn outn outp dp vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: headroom at sf_cold; 1 um2 for offset
xlat_np outp outn dn vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: headroom at sf_cold; 1 um2 for offset
xlat_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: Vtn + Vtp of standard devices near 1.0 V; 1 um2 for offset
xlat_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: Vtn + Vtp of standard devices near 1.0 V; 1 um2 for offset

* PRECHARGE WHILE SAE IS LOW
xpre_outn outn sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the precharge phase
xpre_outp outp sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the precharge phase
xpre_dp dp sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision from dp
xpre_dn dn sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision from dn

* OUTPUT RAILS
* Both rails stay low while sae is low, and exactly one rises once the latch has decided.
* outn and outp each drive one equal inverter, so the latch state never loads them unevenly.
xbuf_pn set outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 12 fF of wire to the output mux
xbuf_nn set outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal on both sides
xbuf_pp reset outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 12 fF of wire to the output mux
xbuf_np reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal on both sides

.ends
