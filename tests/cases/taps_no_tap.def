# ----------------------------------------------------------------------------
# taps_no_tap.def  An inverter in a block without taps
# ----------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_tap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 1 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
