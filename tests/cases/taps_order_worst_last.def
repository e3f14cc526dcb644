# ----------------------------------------------------------------------------
# taps_order_worst_last.def  Two inverters, the one further from the tap last
# ----------------------------------------------------------------------------
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN order_worst_last ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - near huft__inv_1 + PLACED ( 4600 0 ) N ;
    - far huft__inv_1 + PLACED ( 9200 0 ) N ;
    - tap huft__tap_1 + FIXED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
