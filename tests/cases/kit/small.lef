# A small LEF with made-up macros for the cell area tests.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# MACRO COMMENTED
#   SIZE 9 BY 9 ;
# END COMMENTED

MACRO A_CELL_WIDE
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.08 BY 0.27 ;
  SITE asap7sc7p5t ;
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END A_CELL_WIDE

MACRO A_CELL
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.54 BY 0.27 ; # width by row height
  PIN A
    DIRECTION INPUT ;
  END A
END A_CELL

MACRO GLUED
  SIZE 0.2 BY 0.5;
END GLUED

END LIBRARY
