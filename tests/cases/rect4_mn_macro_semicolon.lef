# rect4_mn.lef as lef21 wrote it, with a semicolon after the MACRO name
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rect4_mn ; 
    CLASS BLOCK  ;
    FOREIGN rect4_mn 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.02 BY 22.98 ;
    SYMMETRY X Y ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.135 1.745 6.895 11.575 ; 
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
                RECT 0.125 11.855 6.895 22.855 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.635 1.135 5.385 1.465 ; 
            RECT 1.3 1.86 1.47 21.57 ; 
            RECT 2.15 1.86 2.32 21.57 ; 
            RECT 3 1.86 3.17 21.57 ; 
            RECT 3.85 1.86 4.02 21.57 ; 
            RECT 4.7 1.86 4.87 21.57 ; 
            RECT 5.55 1.86 5.72 21.57 ; 
            RECT 0.125 0.125 6.895 0.535 ; 
            RECT 0.125 22.445 6.895 22.855 ; 
            RECT 0.125 0.535 0.535 22.445 ; 
            RECT 6.485 0.535 6.895 22.445 ; 
        LAYER met1 ;
            RECT 1.635 1.135 5.385 1.465 ; 
            RECT 1.135 1.86 1.635 21.57 ; 
            RECT 1.985 1.86 2.485 21.57 ; 
            RECT 2.835 1.86 3.335 21.57 ; 
            RECT 3.685 1.86 4.185 21.57 ; 
            RECT 4.535 1.86 5.035 21.57 ; 
            RECT 5.385 1.86 5.885 21.57 ; 
            RECT 0.125 0.125 6.895 0.535 ; 
            RECT 0.125 22.445 6.895 22.855 ; 
            RECT 0.125 0.535 0.535 22.445 ; 
            RECT 6.485 0.535 6.895 22.445 ; 
    END 
END rect4_mn 
END LIBRARY 

