VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO osv_case_two_y_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN osv_case_two_y_1 0 0 ;
  SIZE 1.92 BY 15.12 ;
  SYMMETRY Y ;
  SITE osv_cml ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 7.835 1.06 8.125 ;
        RECT 0.86 8.675 1.06 8.965 ;
    END
  END A
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 14.52 1.92 15.72 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.6 1.92 0.6 ;
    END
  END VEE

END osv_case_two_y_1
END LIBRARY
