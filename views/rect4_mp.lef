VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO rect4_mp
    CLASS BLOCK  ;
    FOREIGN rect4_mp 0 0 ;
    ORIGIN 0 0 ;
    SIZE 17.7 BY 24.72 ;
    SYMMETRY X Y ;
    PIN D 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.225 2.835 17.575 12.445 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.725 2.225 17.575 2.555 ; 
        END 
    END G 
    PIN VOUT 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 1.215 12.725 16.485 23.505 ; 
        END 
    END VOUT 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 17.575 0.535 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 2.725 2.225 14.975 2.555 ; 
            RECT 2.39 2.9 2.56 22.27 ; 
            RECT 3.24 2.9 3.41 22.27 ; 
            RECT 4.09 2.9 4.26 22.27 ; 
            RECT 4.94 2.9 5.11 22.27 ; 
            RECT 5.79 2.9 5.96 22.27 ; 
            RECT 6.64 2.9 6.81 22.27 ; 
            RECT 7.49 2.9 7.66 22.27 ; 
            RECT 8.34 2.9 8.51 22.27 ; 
            RECT 9.19 2.9 9.36 22.27 ; 
            RECT 10.04 2.9 10.21 22.27 ; 
            RECT 10.89 2.9 11.06 22.27 ; 
            RECT 11.74 2.9 11.91 22.27 ; 
            RECT 12.59 2.9 12.76 22.27 ; 
            RECT 13.44 2.9 13.61 22.27 ; 
            RECT 14.29 2.9 14.46 22.27 ; 
            RECT 15.14 2.9 15.31 22.27 ; 
            RECT 1.215 1.215 16.485 1.625 ; 
            RECT 1.215 23.095 16.485 23.505 ; 
            RECT 1.215 1.625 1.625 23.095 ; 
            RECT 16.075 1.625 16.485 23.095 ; 
            RECT 0.125 0.125 17.575 0.535 ; 
            RECT 0.125 24.185 17.575 24.595 ; 
            RECT 0.125 0.535 0.535 24.185 ; 
            RECT 17.165 0.535 17.575 24.185 ; 
        LAYER met1 ;
            RECT 2.725 2.225 14.975 2.555 ; 
            RECT 2.225 2.9 2.725 22.27 ; 
            RECT 3.075 2.9 3.575 22.27 ; 
            RECT 3.925 2.9 4.425 22.27 ; 
            RECT 4.775 2.9 5.275 22.27 ; 
            RECT 5.625 2.9 6.125 22.27 ; 
            RECT 6.475 2.9 6.975 22.27 ; 
            RECT 7.325 2.9 7.825 22.27 ; 
            RECT 8.175 2.9 8.675 22.27 ; 
            RECT 9.025 2.9 9.525 22.27 ; 
            RECT 9.875 2.9 10.375 22.27 ; 
            RECT 10.725 2.9 11.225 22.27 ; 
            RECT 11.575 2.9 12.075 22.27 ; 
            RECT 12.425 2.9 12.925 22.27 ; 
            RECT 13.275 2.9 13.775 22.27 ; 
            RECT 14.125 2.9 14.625 22.27 ; 
            RECT 14.975 2.9 15.475 22.27 ; 
            RECT 1.215 1.215 16.485 1.625 ; 
            RECT 1.215 23.095 16.485 23.505 ; 
            RECT 1.215 1.625 1.625 23.095 ; 
            RECT 16.075 1.625 16.485 23.095 ; 
            RECT 0.125 24.185 17.575 24.595 ; 
            RECT 0.125 0.535 0.535 24.185 ; 
            RECT 17.165 0.535 17.575 24.185 ; 
    END 
END rect4_mp 
END LIBRARY 

