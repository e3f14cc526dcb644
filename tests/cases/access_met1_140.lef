# ----------------------------------------------------------------------------
# access_met1_140.lef  met1 obstruction 140 nm from an access pad
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO huft__probe_met1
  SIZE 1.840 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.235 2.295 ;
    END
  END A
  OBS
      LAYER met1 ;
        RECT 1.435 1.700 1.700 1.800 ;
  END
END huft__probe_met1
END LIBRARY
