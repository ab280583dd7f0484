.subckt sacram_sense sae rbl rblb sa vdd vss

* TAIL AND INPUT PAIR
xtail tail sae vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: full drive with sae at 1.0 V
xin_p dp rbl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um2 each for offset sigma under 10 mV
xin_n dn rblb tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 um2 each for offset sigma under 10 mV

* CROSS-COUPLED LATCH
* outn falls when rbl is the higher
xlat_nn outn outp dp vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and long: headroom at sf_cold, offset
xlat_np outp outn dn vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt and long: headroom at sf_cold, offset
xlat_pn outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: Vtn + Vtp of standard devices near 1.0 V
xlat_pp outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: Vtn + Vtp of standard devices near 1.0 V

* PRECHARGE WHILE SAE IS LOW
xpre_outn outn sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the precharge phase
xpre_outp outp sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reset within the precharge phase
xpre_dp dp sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision from dp
xpre_dn dn sae vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the last decision from dn

* SR LATCH
* sa = nand(outn, sab), sab = nand(outp, sa); both inputs high holds
xsa_p1 sa outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output mux
xsa_p2 sa sab vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output mux
xsa_n1 sa outn sa_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ stack of two, twice the width
xsa_n2 sa_mid sab vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26 $ stack of two, twice the width
xsab_p1 sab outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ internal node, minimum
xsab_p2 sab sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ internal node, minimum
xsab_n1 sab outp sab_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14 $ internal node, minimum
xsab_n2 sab_mid sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42 $ internal node, minimum

* DUMMY LOAD ON OUTP
* Balances the NAND input on outn so that the latch sees equal loads.
xdum_p dum_out outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evens the gate load of xsa_p1
xdum_n dum_out outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ evens the gate load of xsa_n1

.ends
