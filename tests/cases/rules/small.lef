# hand-made LEF for the rule table reader
# a stray " in a comment is no string
VERSION 5.7 ;
BUSBITCHARS "[]" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE		ROUTING ;
  PITCH		0.42 ;
  WIDTH		0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.18    0.18
  WIDTH 0.30        0.18    0.22 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
END Metal1

Via Via1_XX DEFAULT
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_XX

SITE  CoreSite
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO demo_inv
  SIZE 0.96 BY 3.78 ;
  PIN VDD
    NETEXPR "VDD # not a comment ; not an end" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
        RECT 0.2 2.0 0.4 4 ;
    END
  END VDD
  OBS
    LAYER Metal2 ;
      RECT 0 0 0.96 0.5 ; RECT 0 1 0.96 1.5 ;
  END
END demo_inv

END LIBRARY
