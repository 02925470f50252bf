VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
SITE branchsense_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 5.46 ;
END branchsense_site
MACRO TAP
    CLASS CORE WELLTAP ;
    FOREIGN TAP 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.25 0.255 1.19 0.515 ; 
            RECT 0.25 0 1.19 0.515 ; 
            RECT 0.42 5.025 1.02 5.285 ; 
            RECT 0.42 5.025 1.02 5.46 ; 
    END 
END TAP 
MACRO FILL1
    CLASS CORE SPACER ;
    FOREIGN FILL1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.48 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 0.48 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 0.48 0.22 ; 
        END 
    END VSS 
END FILL1 
MACRO FILL2
    CLASS CORE SPACER ;
    FOREIGN FILL2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 0.96 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 0.96 0.22 ; 
        END 
    END VSS 
END FILL2 
MACRO FILL4
    CLASS CORE SPACER ;
    FOREIGN FILL4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.92 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.92 0.22 ; 
        END 
    END VSS 
END FILL4 
MACRO INV_1
    CLASS CORE  ;
    FOREIGN INV_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.1 2.59 1.3 4.91 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.52 2.59 0.68 3.19 ; 
            RECT 1.03 2.59 1.19 3.19 ; 
            RECT 0.52 3.97 0.68 4.91 ; 
            RECT 1.03 3.97 1.19 4.91 ; 
            RECT 0.52 0 0.68 3.19 ; 
            RECT 0.52 3.97 0.68 5.46 ; 
            RECT 1.03 2.59 1.19 4.91 ; 
            RECT 0.11 3.44 0.37 3.7 ; 
            RECT 1.03 3.49 1.3 3.65 ; 
    END 
END INV_1 
MACRO TIEHI
    CLASS CORE TIEHIGH ;
    FOREIGN TIEHI 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 4 0.82 5.06 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.175 2.88 0.335 3.14 ; 
            RECT 0.685 2.88 0.845 3.14 ; 
            RECT 0.175 4 0.335 4.26 ; 
            RECT 0.685 4 0.845 4.26 ; 
            RECT 0.175 0 0.335 3.14 ; 
            RECT 0.175 4 0.335 5.46 ; 
            RECT 0.635 3.35 0.895 3.61 ; 
            RECT 0.685 2.88 0.845 3.61 ; 
    END 
END TIEHI 
MACRO TIELO
    CLASS CORE TIELOW ;
    FOREIGN TIELO 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.44 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.4 0.82 3.14 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.175 2.88 0.335 3.14 ; 
            RECT 0.685 2.88 0.845 3.14 ; 
            RECT 0.175 4 0.335 4.26 ; 
            RECT 0.685 4 0.845 4.26 ; 
            RECT 0.175 0 0.335 3.14 ; 
            RECT 0.175 4 0.335 5.46 ; 
            RECT 0.635 3.53 0.895 3.79 ; 
            RECT 0.685 3.53 0.845 4.26 ; 
    END 
END TIELO 
END LIBRARY 

