VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rail_no_straps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 24480 15120 ) ;

ROW row_0 osv_cml 0 0 N DO 51 BY 1 STEP 480 0 ;

COMPONENTS 3 ;
- fill_0 osv_fill_4 + SOURCE DIST + PLACED ( 0 0 ) N ;
- u1 osv_buf_1 + PLACED ( 1920 0 ) N ;
- fill_1 osv_fill_4 + SOURCE DIST + PLACED ( 22560 0 ) N ;
END COMPONENTS

SPECIALNETS 2 ;
- VCC ( * VCC ) + USE POWER
  + ROUTED Metal1 1200 + SHAPE FOLLOWPIN ( 0 15120 ) ( 24480 15120 )
    NEW Metal5 2400 + SHAPE STRIPE ( 0 15120 ) ( 24480 15120 ) ;
- VEE ( * VEE ) + USE GROUND
  + ROUTED Metal1 1200 + SHAPE FOLLOWPIN ( 0 0 ) ( 24480 0 )
    NEW Metal5 2400 + SHAPE STRIPE ( 0 0 ) ( 24480 0 ) ;
END SPECIALNETS

END DESIGN
