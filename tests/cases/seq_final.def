VERSION 5.8 ;
DESIGN toy ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 6 ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
    - TAP_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 460 0 ) N ;
    - DECAP_3 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 920 0 ) N ;
    - flop sky130_fd_sc_hd__dfrtp_1 + PLACED ( 2000 0 ) N ;
    - gate sky130_fd_sc_hd__nand2_1 + PLACED ( 5000 0 ) N ;
    - FILLER_0_9 sky130_fd_sc_hd__fill_1
      + SOURCE DIST + PLACED ( 7000 0 ) N ;
END COMPONENTS
END DESIGN
