# ----------------------------------------------------------------------------
# taps_wrong_well.def  A p tap beside a p diffusion does not count
# ----------------------------------------------------------------------------
# huft__probe_ptap holds one p tap in psdm at the height of the p row, with no
# nwell, next to the inverter. Only the tap cell at 9.66 um serves the p
# diffusion.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wrong_well ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 11040 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 24 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
    - probe huft__probe_ptap + PLACED ( 1380 0 ) N ;
    - tap huft__tap_1 + FIXED ( 9660 0 ) N ;
END COMPONENTS
END DESIGN
