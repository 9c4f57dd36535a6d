VERSION 5.8 ;
DESIGN seq ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 8 ;
    - count\[0\]$_DFF_PP0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 19780 35360 ) FS ;
    - output1 sky130_fd_sc_hd__buf_2 + PLACED ( 1000 2720 ) N ;
    - output2 sky130_fd_sc_hd__buf_2 + PLACED ( 3000 2720 ) N ;
    - input1 sky130_fd_sc_hd__buf_2 + PLACED ( 5000 2720 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + PLACED ( 7000 2720 ) N ;
    - TAP_TAPCELL_ROW_0_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 5520 5440 ) N ;
    - FILLER_0_10 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 9200 5440 ) N ;
    - FILLER_0_11 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 9660 5440 ) N ;
END COMPONENTS
END DESIGN
