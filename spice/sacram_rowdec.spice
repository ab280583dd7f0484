.subckt sacram_rowdec ra3 ra2 ra1 ra0 rden wren rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rrwl hold vdd vss

* ADDRESS COMPLEMENTS
xia0n ran0 ra0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two predecoder inputs
xia0p ran0 ra0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives two predecoder inputs
xia1n ran1 ra1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two predecoder inputs
xia1p ran1 ra1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives two predecoder inputs
xia2n ran2 ra2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two predecoder inputs
xia2p ran2 ra2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives two predecoder inputs
xia3n ran3 ra3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two predecoder inputs
xia3p ran3 ra3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ drives two predecoder inputs

* PREDECODERS
xpd00na p0n0 ran1 pd00_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd00nb pd00_m ran0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd00pa p0n0 ran1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd00pb p0n0 ran0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd01na p0n1 ran1 pd01_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd01nb pd01_m ra0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd01pa p0n1 ran1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd01pb p0n1 ra0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd02na p0n2 ra1 pd02_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd02nb pd02_m ran0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd02pa p0n2 ra1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd02pb p0n2 ran0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd03na p0n3 ra1 pd03_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd03nb pd03_m ra0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd03pa p0n3 ra1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd03pb p0n3 ra0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd10na p1n0 ran3 pd10_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd10nb pd10_m ran2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd10pa p1n0 ran3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd10pb p1n0 ran2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd11na p1n1 ran3 pd11_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd11nb pd11_m ra2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd11pa p1n1 ran3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd11pb p1n1 ra2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd12na p1n2 ra3 pd12_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd12nb pd12_m ran2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd12pa p1n2 ra3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd12pb p1n2 ran2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd13na p1n3 ra3 pd13_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.98 $ four decoder inputs and the line
xpd13nb pd13_m ra2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=1.98 ps=2.26 $ four decoder inputs and the line
xpd13pa p1n3 ra3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line
xpd13pb p1n3 ra2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ four decoder inputs and the line

* ROW DECODERS
xdec0pa dec0_m p1n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec0pb sel0 p0n0 dec0_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec0na sel0 p1n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec0nb sel0 p0n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec1pa dec1_m p1n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec1pb sel1 p0n1 dec1_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec1na sel1 p1n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec1nb sel1 p0n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec2pa dec2_m p1n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec2pb sel2 p0n2 dec2_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec2na sel2 p1n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec2nb sel2 p0n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec3pa dec3_m p1n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec3pb sel3 p0n3 dec3_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec3na sel3 p1n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec3nb sel3 p0n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec4pa dec4_m p1n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec4pb sel4 p0n0 dec4_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec4na sel4 p1n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec4nb sel4 p0n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec5pa dec5_m p1n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec5pb sel5 p0n1 dec5_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec5na sel5 p1n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec5nb sel5 p0n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec6pa dec6_m p1n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec6pb sel6 p0n2 dec6_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec6na sel6 p1n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec6nb sel6 p0n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec7pa dec7_m p1n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec7pb sel7 p0n3 dec7_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec7na sel7 p1n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec7nb sel7 p0n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec8pa dec8_m p1n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec8pb sel8 p0n0 dec8_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec8na sel8 p1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec8nb sel8 p0n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec9pa dec9_m p1n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec9pb sel9 p0n1 dec9_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec9na sel9 p1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec9nb sel9 p0n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec10pa dec10_m p1n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec10pb sel10 p0n2 dec10_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec10na sel10 p1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec10nb sel10 p0n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec11pa dec11_m p1n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec11pb sel11 p0n3 dec11_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec11na sel11 p1n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec11nb sel11 p0n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec12pa dec12_m p1n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec12pb sel12 p0n0 dec12_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec12na sel12 p1n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec12nb sel12 p0n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec13pa dec13_m p1n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec13pb sel13 p0n1 dec13_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec13na sel13 p1n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec13nb sel13 p0n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec14pa dec14_m p1n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec14pb sel14 p0n2 dec14_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec14na sel14 p1n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec14nb sel14 p0n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec15pa dec15_m p1n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.189 as=0.365 pd=2.82 ps=3.1 $ settles while precharge turns off
xdec15pb sel15 p0n3 dec15_m vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.189 pd=3.1 ps=2.82 $ settles while precharge turns off
xdec15na sel15 p1n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off
xdec15nb sel15 p0n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ settles while precharge turns off

* READ WORDLINE DRIVERS
xr0gna r0_n rden r0g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr0gnb r0g_m sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr0gpa r0_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr0gpb r0_n sel0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr0dn rwl0 r0_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr0dp rwl0 r0_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr0h rwl0 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr1gna r1_n rden r1g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr1gnb r1g_m sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr1gpa r1_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr1gpb r1_n sel1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr1dn rwl1 r1_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr1dp rwl1 r1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr1h rwl1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr2gna r2_n rden r2g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr2gnb r2g_m sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr2gpa r2_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr2gpb r2_n sel2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr2dn rwl2 r2_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr2dp rwl2 r2_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr2h rwl2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr3gna r3_n rden r3g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr3gnb r3g_m sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr3gpa r3_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr3gpb r3_n sel3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr3dn rwl3 r3_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr3dp rwl3 r3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr3h rwl3 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr4gna r4_n rden r4g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr4gnb r4g_m sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr4gpa r4_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr4gpb r4_n sel4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr4dn rwl4 r4_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr4dp rwl4 r4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr4h rwl4 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr5gna r5_n rden r5g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr5gnb r5g_m sel5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr5gpa r5_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr5gpb r5_n sel5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr5dn rwl5 r5_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr5dp rwl5 r5_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr5h rwl5 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr6gna r6_n rden r6g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr6gnb r6g_m sel6 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr6gpa r6_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr6gpb r6_n sel6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr6dn rwl6 r6_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr6dp rwl6 r6_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr6h rwl6 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr7gna r7_n rden r7g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr7gnb r7g_m sel7 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr7gpa r7_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr7gpb r7_n sel7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr7dn rwl7 r7_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr7dp rwl7 r7_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr7h rwl7 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr8gna r8_n rden r8g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr8gnb r8g_m sel8 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr8gpa r8_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr8gpb r8_n sel8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr8dn rwl8 r8_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr8dp rwl8 r8_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr8h rwl8 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr9gna r9_n rden r9g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr9gnb r9g_m sel9 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr9gpa r9_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr9gpb r9_n sel9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr9dn rwl9 r9_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr9dp rwl9 r9_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr9h rwl9 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr10gna r10_n rden r10g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr10gnb r10g_m sel10 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr10gpa r10_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr10gpb r10_n sel10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr10dn rwl10 r10_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr10dp rwl10 r10_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr10h rwl10 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr11gna r11_n rden r11g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr11gnb r11g_m sel11 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr11gpa r11_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr11gpb r11_n sel11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr11dn rwl11 r11_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr11dp rwl11 r11_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr11h rwl11 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr12gna r12_n rden r12g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr12gnb r12g_m sel12 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr12gpa r12_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr12gpb r12_n sel12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr12dn rwl12 r12_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr12dp rwl12 r12_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr12h rwl12 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr13gna r13_n rden r13g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr13gnb r13g_m sel13 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr13gpa r13_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr13gpb r13_n sel13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr13dn rwl13 r13_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr13dp rwl13 r13_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr13h rwl13 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr14gna r14_n rden r14g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr14gnb r14g_m sel14 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr14gpa r14_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr14gpb r14_n sel14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr14dn rwl14 r14_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr14dp rwl14 r14_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr14h rwl14 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xr15gna r15_n rden r15g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xr15gnb r15g_m sel15 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xr15gpa r15_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr15gpb r15_n sel15 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xr15dn rwl15 r15_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr15dp rwl15 r15_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xr15h rwl15 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up

* WRITE WORDLINE DRIVERS
xw0gna w0_n wren w0g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw0gnb w0g_m sel0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw0gpa w0_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw0gpb w0_n sel0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw0dn wwl0 w0_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw0dp wwl0 w0_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw0h wwl0 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw1gna w1_n wren w1g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw1gnb w1g_m sel1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw1gpa w1_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw1gpb w1_n sel1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw1dn wwl1 w1_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw1dp wwl1 w1_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw1h wwl1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw2gna w2_n wren w2g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw2gnb w2g_m sel2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw2gpa w2_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw2gpb w2_n sel2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw2dn wwl2 w2_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw2dp wwl2 w2_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw2h wwl2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw3gna w3_n wren w3g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw3gnb w3g_m sel3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw3gpa w3_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw3gpb w3_n sel3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw3dn wwl3 w3_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw3dp wwl3 w3_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw3h wwl3 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw4gna w4_n wren w4g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw4gnb w4g_m sel4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw4gpa w4_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw4gpb w4_n sel4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw4dn wwl4 w4_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw4dp wwl4 w4_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw4h wwl4 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw5gna w5_n wren w5g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw5gnb w5g_m sel5 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw5gpa w5_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw5gpb w5_n sel5 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw5dn wwl5 w5_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw5dp wwl5 w5_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw5h wwl5 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw6gna w6_n wren w6g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw6gnb w6g_m sel6 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw6gpa w6_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw6gpb w6_n sel6 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw6dn wwl6 w6_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw6dp wwl6 w6_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw6h wwl6 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw7gna w7_n wren w7g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw7gnb w7g_m sel7 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw7gpa w7_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw7gpb w7_n sel7 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw7dn wwl7 w7_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw7dp wwl7 w7_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw7h wwl7 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw8gna w8_n wren w8g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw8gnb w8g_m sel8 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw8gpa w8_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw8gpb w8_n sel8 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw8dn wwl8 w8_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw8dp wwl8 w8_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw8h wwl8 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw9gna w9_n wren w9g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw9gnb w9g_m sel9 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw9gpa w9_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw9gpb w9_n sel9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw9dn wwl9 w9_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw9dp wwl9 w9_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw9h wwl9 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw10gna w10_n wren w10g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw10gnb w10g_m sel10 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw10gpa w10_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw10gpb w10_n sel10 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw10dn wwl10 w10_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw10dp wwl10 w10_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw10h wwl10 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw11gna w11_n wren w11g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw11gnb w11g_m sel11 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw11gpa w11_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw11gpb w11_n sel11 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw11dn wwl11 w11_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw11dp wwl11 w11_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw11h wwl11 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw12gna w12_n wren w12g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw12gnb w12g_m sel12 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw12gpa w12_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw12gpb w12_n sel12 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw12dn wwl12 w12_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw12dp wwl12 w12_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw12h wwl12 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw13gna w13_n wren w13g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw13gnb w13g_m sel13 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw13gpa w13_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw13gpb w13_n sel13 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw13dn wwl13 w13_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw13dp wwl13 w13_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw13h wwl13 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw14gna w14_n wren w14g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw14gnb w14g_m sel14 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw14gpa w14_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw14gpb w14_n sel14 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw14dn wwl14 w14_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw14dp wwl14 w14_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw14h wwl14 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up
xw15gna w15_n wren w15g_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xw15gnb w15g_m sel15 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xw15gpa w15_n wren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw15gpb w15_n sel15 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xw15dn wwl15 w15_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw15dp wwl15 w15_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xw15h wwl15 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up

* REPLICA WORDLINE DRIVER
* Same gate and driver as a read row, with the select input tied high, so rrwl tracks rwl.
xrrgna rr_n rden rrg_m vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3 $ stack of two into the driver
xrrgnb rrg_m vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58 $ stack of two into the driver
xrrgpa rr_n rden vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xrrgpb rr_n vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ stack of two into the driver
xrrdn rrwl rr_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 36 fF wordline in 0.3 ns at sf_cold
xrrdp rrwl rr_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 36 fF wordline in 0.3 ns at sf_cold
xrrh rrwl hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ held low while the periphery is off or powering up

.ends
