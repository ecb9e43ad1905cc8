# Made-up adder macro for the master check's swapped-kind case, pins as mufar_fa28_1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mufar_fa10_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.5 0.8 2.2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2 1.5 2.3 2.2 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 3.5 1.5 3.8 2.2 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 5 1.5 5.3 2.2 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 6.5 1.5 6.8 2.2 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
    END
  END VSS
END mufar_fa10_1

END LIBRARY
