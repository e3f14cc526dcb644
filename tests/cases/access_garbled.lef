# ----------------------------------------------------------------------------
# access_garbled.lef  A RECT with a missing coordinate
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO huft__probe_garbled
  SIZE 1.840 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 ;
    END
  END A
END huft__probe_garbled
END LIBRARY
