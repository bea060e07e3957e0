VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rail_end ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 86400 15120 ) ;

ROW row_0 osv_cml 0 0 N DO 180 BY 1 STEP 480 0 ;

COMPONENTS 6 ;
- fill_0 osv_fill_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
- u1 osv_buf_1 + PLACED ( 1920 0 ) N ;
- u2 osv_buf_1 + PLACED ( 22560 0 ) FN ;
- u3 osv_buf_1 + PLACED ( 43200 0 ) N ;
- u4 osv_buf_1 + FIXED ( 63840 0 ) N ;
- fill_1 osv_fill_4 + SOURCE DIST + PLACED ( 84480 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
- VCC ( * VCC ) + USE POWER
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 960 0 ) ( 960 15120 )
    NEW TopMetal1 1800 + SHAPE STRIPE ( 22560 0 ) ( 22560 15120 ) ;
- VEE ( * VEE ) + USE GROUND
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 12240 0 ) ( 12240 15120 )
    NEW TopMetal1 1800 + SHAPE STRIPE ( 43200 0 ) ( 43200 15120 )
    NEW TopMetal1 1800 + SHAPE STRIPE ( 74160 0 ) ( 74160 15120 ) ;
END SPECIALNETS

END DESIGN
