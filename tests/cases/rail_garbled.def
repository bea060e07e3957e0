VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rail_garbled ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24480 15120 ) ;

ROW row_0 osv_cml 0 0 N DO 51 BY 1 STEP 480 0 ;

COMPONENTS 3 ;
- fill_0 osv_fill_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
- u1 osv_buf_1 + PLACED ( 1920 ) N ;
- fill_1 osv_fill_4 + SOURCE DIST + PLACED ( 22560 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
- VCC ( * VCC ) + USE POWER
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 960 0 ) ( * 15120 )
    NEW TopMetal1 0 + SHAPE STRIPE ( 960 15120 ) via_M5_TM1
    NEW Metal1 1200 + SHAPE FOLLOWPIN ( 0 15120 ) ( 24480 15120 ) ;
- VEE ( * VEE ) + USE GROUND
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 23520 0 ) ( * 15120 )
    NEW TopMetal1 0 + SHAPE STRIPE ( 23520 0 ) via_M5_TM1
    NEW Metal1 1200 + SHAPE FOLLOWPIN ( 0 0 ) ( 24480 0 ) ;
END SPECIALNETS

END DESIGN
