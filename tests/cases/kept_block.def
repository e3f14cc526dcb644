# ----------------------------------------------------------------------------
# kept_block.def  The probe netlist placed, with a tap, fill and a diode added
# ----------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 19320 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 42 BY 1 STEP 460 0 ;
COMPONENTS 6 ;
    - first huft__inv_1 + PLACED ( 0 0 ) N ;
    - second huft__inv_2 + PLACED ( 1380 0 ) N ;
    - spare huft__decap_4 + PLACED ( 2760 0 ) N ;
    - TAP_TAPCELL_ROW_0_0 huft__tap_1 + FIXED ( 4600 0 ) N ;
    - FILLER_0_0 huft__fill_8 + PLACED ( 5060 0 ) N ;
    - ANTENNA_1 huft__diode_2 + PLACED ( 8740 0 ) N ;
END COMPONENTS
END DESIGN
