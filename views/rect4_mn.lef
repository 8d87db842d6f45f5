VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rect4_mn
    CLASS BLOCK  ;
    FOREIGN rect4_mn 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.02 BY 22.54 ;
    SYMMETRY X Y ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.135 1.745 6.895 11.355 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.635 1.135 6.895 1.465 ; 
        END 
    END G 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 0.125 11.635 6.895 22.415 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.635 1.135 5.385 1.465 ; 
            RECT 1.3 1.81 1.47 21.18 ; 
            RECT 2.15 1.81 2.32 21.18 ; 
            RECT 3 1.81 3.17 21.18 ; 
            RECT 3.85 1.81 4.02 21.18 ; 
            RECT 4.7 1.81 4.87 21.18 ; 
            RECT 5.55 1.81 5.72 21.18 ; 
            RECT 0.125 0.125 6.895 0.535 ; 
            RECT 0.125 22.005 6.895 22.415 ; 
            RECT 0.125 0.535 0.535 22.005 ; 
            RECT 6.485 0.535 6.895 22.005 ; 
        LAYER met1 ;
            RECT 1.635 1.135 5.385 1.465 ; 
            RECT 1.135 1.81 1.635 21.18 ; 
            RECT 1.985 1.81 2.485 21.18 ; 
            RECT 2.835 1.81 3.335 21.18 ; 
            RECT 3.685 1.81 4.185 21.18 ; 
            RECT 4.535 1.81 5.035 21.18 ; 
            RECT 5.385 1.81 5.885 21.18 ; 
            RECT 0.125 0.125 6.895 0.535 ; 
            RECT 0.125 22.005 6.895 22.415 ; 
            RECT 0.125 0.535 0.535 22.005 ; 
            RECT 6.485 0.535 6.895 22.005 ; 
    END 
END rect4_mn 
END LIBRARY 

