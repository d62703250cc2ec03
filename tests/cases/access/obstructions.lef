VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO access_near_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 1.825 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.78 1.32 1 2.04 ;
  END
END access_near_x

MACRO access_far_x
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 1.825 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.8 1.32 1.02 2.04 ;
  END
END access_far_x

MACRO access_near_y
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 1.825 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.38 2.24 0.58 2.6 ;
  END
END access_near_y

MACRO access_far_y
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 1.825 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.38 2.26 0.58 2.62 ;
  END
END access_far_y

MACRO access_other_pin
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.585 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.115 1.545 1.825 ;
      LAYER Metal2 ;
        RECT 0.78 1.32 1 2.04 ;
    END
  END B
END access_other_pin

END LIBRARY
