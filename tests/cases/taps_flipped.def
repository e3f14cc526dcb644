# ----------------------------------------------------------------------------
# taps_flipped.def  Flipped and mirrored inverters under a flipped row
# ----------------------------------------------------------------------------
# ROW_1 is flipped on ROW_0 and shares its VPWR rail. Each row holds one
# tap cell and one inverter mirrored in x at its right end, and ROW_1 holds
# a flipped inverter at its start.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flipped ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19320 8160 ) ;
ROW ROW_0 huft12t 0 0 N DO 42 BY 1 STEP 460 0 ;
ROW ROW_1 huft12t 0 4080 FS DO 42 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - flip huft__inv_1 + PLACED ( 0 4080 ) FS ;
    - mirror huft__inv_1 + PLACED ( 17940 4080 ) S ;
    - mirror_low huft__inv_1 + PLACED ( 17940 0 ) FN ;
    - tap_low huft__tap_1 + FIXED ( 9660 0 ) N ;
    - tap_high huft__tap_1 + FIXED ( 13800 4080 ) FS ;
END COMPONENTS
END DESIGN
