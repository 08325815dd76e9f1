VERSION 5.7 ;
MACRO landing_case
  CLASS CORE ;
  SIZE 4.8 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 1 1.71 1.29 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 3 1.705 3.29 ;
    END
  END B
  PIN C
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1 5 1.71 5.29 ;
    END
  END C
  OBS
    LAYER Metal2 ;
      RECT 1.9 4.5 2.1 6 ;
  END
END landing_case

END LIBRARY
