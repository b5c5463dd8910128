# ==============================================================================
# truncated.lef : file cut inside a pin
# ==============================================================================
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO land_truncated
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN land_truncated 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 1.105 1.785 ;
