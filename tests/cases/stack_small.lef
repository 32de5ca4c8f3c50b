# Routing rules of the small stack, for the stack reader
VERSION 5.7 ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

PROPERTYDEFINITIONS
  LAYER routingPitch REAL ;
END PROPERTYDEFINITIONS

LAYER GatPoly
  TYPE MASTERSLICE ;
END GatPoly

LAYER Metal1
  TYPE		ROUTING ;
  DIRECTION	HORIZONTAL ;
  PITCH		0.42 ;
  WIDTH		0.16 ;
  SPACING 0.18 ;
  SPACING 0.22 RANGE 0.3 10.0 ;
  HEIGHT 0.25 ;
  # Differs from the ITF's 0.4 by 4e-10 um, inside the 1e-9 tolerance
  THICKNESS 0.4000000004 ;
  RESISTANCE RPERSQ 0.1 ;
END Metal1

LAYER Via1
  TYPE	CUT ;
  SPACING	0.22 ;
  WIDTH 	0.19 ;
END Via1

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  PITCH		0.48 ;
  #PITCH 9.99 ;
  WIDTH		0.20 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.20    0.20
  WIDTH 0.39        0.20    0.24 ;
  HEIGHT 1.0 ;
  # Differs from the ITF's 0.5 by 2e-9 um, just outside the tolerance
  THICKNESS 0.500000002 ;
  RESISTANCE RPERSQ 0.1 ;
END Metal2

LAYER Metal3
  TYPE		ROUTING ;
  PITCH		0.42 ;
  WIDTH		0.20 ;
  SPACING 0.21 ;
  THICKNESS 0.5 ;
END Metal3

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_XX

END LIBRARY
