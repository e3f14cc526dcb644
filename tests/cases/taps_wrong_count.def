# ----------------------------------------------------------------------------
# taps_wrong_count.def  A COMPONENTS count that the section does not hold
# ----------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wrong_count ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
    - tap huft__tap_1 + FIXED ( 9660 0 ) N ;
END COMPONENTS
END DESIGN
