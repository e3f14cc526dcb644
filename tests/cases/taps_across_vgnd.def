# ----------------------------------------------------------------------------
# taps_across_vgnd.def  A row across VGND serves n diffusion only
# ----------------------------------------------------------------------------
# ROW_0 is flipped under ROW_1 and shares its VGND rail. Its tap serves the
# n diffusion of the inverter, and its n tap lies in another nwell, so the p
# diffusion counts only the tap cell at 9.66 um in ROW_1.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN across_vgnd ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 8160 ) ;
ROW ROW_0 huft12t 0 0 FS DO 24 BY 1 STEP 460 0 ;
ROW ROW_1 huft12t 0 4080 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - logic huft__inv_1 + PLACED ( 0 4080 ) N ;
    - below huft__tap_1 + FIXED ( 1380 0 ) FS ;
    - tap huft__tap_1 + FIXED ( 9660 4080 ) N ;
END COMPONENTS
END DESIGN
