# ----------------------------------------------------------------------------
# taps_missing_gds.def  A master whose GDS is not built
# ----------------------------------------------------------------------------
# The test builds huft__inv_1 and huft__tap_1 only.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN missing_gds ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
    - buffer huft__buf_4 + PLACED ( 4600 0 ) N ;
    - tap huft__tap_1 + FIXED ( 9660 0 ) N ;
END COMPONENTS
END DESIGN
