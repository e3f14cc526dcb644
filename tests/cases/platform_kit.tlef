# Written for tests/test_platform.py: a technology LEF with two sites
VERSION 5.7 ;
MANUFACTURINGGRID 0.005 ;

# single height
SITE unit
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unit

# double height
SITE unitdbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.46 BY 5.44 ;
END unitdbl

LAYER li1
  TYPE ROUTING ;
END li1

END LIBRARY
