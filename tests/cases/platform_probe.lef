# Written for tests/test_platform.py: B has no ANTENNAGATEAREA
VERSION 5.7 ;
MACRO huft__probe
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  PIN A
    ANTENNAGATEAREA 0.0975 ;
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN Y
    ANTENNADIFFAREA 0.4455 ;
    DIRECTION OUTPUT ;
  END Y
END huft__probe

END LIBRARY
