# ----------------------------------------------------------------------------
# taps_limit_over.def  p diffusion 5 nm past 15 um from its n tap
# ----------------------------------------------------------------------------
# The tap is placed off the site grid to set the distance to the nanometre.
# The p row's corner (0.135, 2.845) lies 15.000 um along and 0.390 um across
# from the n tap at (15.135, 3.235), 15.0051 um.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN limit_over ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 40 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
    - tap huft__tap_1 + FIXED ( 14990 0 ) N ;
END COMPONENTS
END DESIGN
