VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rail_shared_above ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 65280 30240 ) ;

ROW row_0 osv_cml 0 0 N DO 136 BY 1 STEP 480 0 ;
ROW row_1 osv_cml 0 15120 FS DO 136 BY 1 STEP 480 0 ;

COMPONENTS 4 ;
- fill_0 osv_fill_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
- u1 osv_buf_1 + PLACED ( 1920 0 ) N ;
- fill_1 osv_fill_4 + SOURCE DIST + PLACED ( 0 15120 ) FS ;
- u2 osv_bias_1 + PLACED ( 1920 15120 ) FS ;
END COMPONENTS

SPECIALNETS 2 ;
- VCC ( * VCC ) + USE POWER
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 960 0 ) ( 960 30240 ) ;
- VEE ( * VEE ) + USE GROUND
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 22560 0 ) ( 22560 30240 ) ;
END SPECIALNETS

END DESIGN
