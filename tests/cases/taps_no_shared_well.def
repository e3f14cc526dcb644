# ----------------------------------------------------------------------------
# taps_no_shared_well.def  A tap in a row that shares no well does not count
# ----------------------------------------------------------------------------
# Both rows are N, so the VPWR rail of ROW_0 meets the VGND rail of ROW_1 and
# the rows share no well. Only the tap cell at 9.66 um in ROW_0 serves the
# inverter.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_shared_well ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 8160 ) ;
ROW ROW_0 huft12t 0 0 N DO 24 BY 1 STEP 460 0 ;
ROW ROW_1 huft12t 0 4080 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
    - above huft__tap_1 + FIXED ( 1380 4080 ) N ;
    - tap huft__tap_1 + FIXED ( 9660 0 ) N ;
END COMPONENTS
END DESIGN
