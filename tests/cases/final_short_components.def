VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN leaquad_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 98595 60720 ) ;
ROW ROW_0 unithd 5520 10880 N DO 191 BY 1 STEP 460 0 ;
COMPONENTS 8 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_8 + SOURCE DIST + PLACED ( 4140 5440 ) N ;
    - FILLER_0_8 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 7820 5440 ) N ;
    - PHY_EDGE_ROW_0_Left_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 2760 5440 ) N ;
    - TAP_TAPCELL_ROW_0_2 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 28980 5440 ) N ;
    - TAP_TAPCELL_ROW_1_3 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 28980 8160 ) FS ;
    - _101_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 30360 8160 ) FS ;
    - _102_ sky130_fd_sc_hd__nand2_1 + PLACED ( 40020 8160 ) FS ;
END COMPONENTS
PINS 2 ;
    - CLK + NET CLK + DIRECTION INPUT + USE SIGNAL ;
    - CSB + NET CSB + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN
