# ----------------------------------------------------------------------------
# access_order.lef  Pins with two and one access points, in both orders
# ----------------------------------------------------------------------------
VERSION 5.7 ;
MACRO huft__probe_first_short
  SIZE 1.840 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 1.955 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.235 2.295 ;
    END
  END B
END huft__probe_first_short
MACRO huft__probe_last_short
  SIZE 1.840 BY 4.080 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.785 0.315 2.295 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.235 1.955 ;
    END
  END B
END huft__probe_last_short
END LIBRARY
