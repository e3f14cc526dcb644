# ----------------------------------------------------------------------------
# taps_checkerboard.def  Row starts of the checkerboard from tapcell -distance 14
# ----------------------------------------------------------------------------
# The rows repeat the tap pattern of the rowmix block: N rows start with a tap
# at 13.8 um and FS rows at 27.6 um, one tap every 27.6 um along a row.
# ROW_1 holds an inverter at both ends.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN checkerboard ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 31740 12240 ) ;
ROW ROW_0 huft12t 0 0 N DO 69 BY 1 STEP 460 0 ;
ROW ROW_1 huft12t 0 4080 FS DO 69 BY 1 STEP 460 0 ;
ROW ROW_2 huft12t 0 8160 N DO 69 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - start huft__inv_1 + PLACED ( 0 4080 ) FS ;
    - end huft__inv_1 + PLACED ( 30360 4080 ) FS ;
    - tap_0 huft__tap_1 + FIXED ( 13800 0 ) N ;
    - tap_1 huft__tap_1 + FIXED ( 27600 4080 ) FS ;
    - tap_2 huft__tap_1 + FIXED ( 13800 8160 ) N ;
END COMPONENTS
END DESIGN
