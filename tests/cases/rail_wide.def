VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rail_wide ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 67200 15120 ) ;

ROW row_0 osv_cml 0 0 N DO 140 BY 1 STEP 480 0 ;

COMPONENTS 3 ;
- fill_0 osv_fill_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
- bias osv_bias_1 + PLACED ( 1920 0 ) N ;
- fill_1 osv_fill_4 + SOURCE DIST + PLACED ( 65280 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
- VCC ( * VCC ) + USE POWER
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 11920 0 ) ( 11920 15120 )
    NEW TopMetal1 1800 + SHAPE STRIPE ( 41920 0 ) ( 41920 15120 ) ;
- VEE ( * VEE ) + USE GROUND
  + ROUTED TopMetal1 1800 + SHAPE STRIPE ( 21920 0 ) ( 21920 15120 ) ;
END SPECIALNETS

END DESIGN
