VERSION 5.7 ;
MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.5 BY 4 ;
  SITE TestSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.75 1.5 4.25 ;
        RECT 0.35 2.4 0.6 4.25 ;
    END
  END VDD
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 0.7 1.19 3.3 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.6 0.6 1.9 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.25 1.5 0.25 ;
        RECT 0.35 -0.25 0.6 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.1 0.1 0.2 0.2 ;
  END
END sg13g2_inv_1
MACRO demo_tiehi
  SIZE 1 BY 4 ;
  SITE TestSite ;
  PIN L_HI
    USE SIGNAL ;
  END L_HI
  PIN VDD
    USE POWER ;
  END VDD
END demo_tiehi
MACRO demo_welltap
  SIZE 0.5 BY 4 ;
  SITE TestSite ;
  PIN VDD
    USE POWER ;
  END VDD
  PIN VSS
    USE GROUND ;
  END VSS
END demo_welltap
END LIBRARY
