# ----------------------------------------------------------------------------
# taps_limit_inside.def  p diffusion 5 nm inside 15 um from its n tap
# ----------------------------------------------------------------------------
# The tap is placed off the site grid to set the distance to the nanometre.
# The p row's corner (0.135, 2.845) lies 14.990 um along and 0.390 um across
# from the n tap at (15.125, 3.235), 14.9951 um.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN limit_inside ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 4080 ) ;
ROW ROW_0 huft12t 0 0 N DO 40 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - logic huft__inv_1 + PLACED ( 0 0 ) N ;
    - tap huft__tap_1 + FIXED ( 14980 0 ) N ;
END COMPONENTS
END DESIGN
