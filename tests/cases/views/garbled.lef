VERSION 5.8 ;
MACRO XOR2_1
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.51 0.64 ;
    END
  END A
END XOR2_1
