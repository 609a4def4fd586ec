VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN leaquad_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 98595 60720 ) ;
ROW ROW_0 unithd 5520 10880 N DO 191 BY 1 STEP 460 0 ;
PINS 2 ;
    - CLK + NET CLK + DIRECTION INPUT + USE SIGNAL ;
    - CSB + NET CSB + DIRECTION INPUT + USE SIGNAL ;
END PINS
END DESIGN
