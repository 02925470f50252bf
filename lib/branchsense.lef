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
                RECT 0.42 4.79 1.02 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
                RECT 0.25 0 1.19 0.515 ; 
        END 
    END VSS 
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
    CLASS CORE ;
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
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.06 2.59 1.3 4.91 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
                RECT 0.55 3.97 0.71 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
                RECT 0.55 0 0.71 3.19 ; 
        END 
    END VSS 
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
                RECT 0.685 4 0.845 4.26 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
                RECT 0.175 4 0.335 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
                RECT 0.175 0 0.335 3.14 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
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
                RECT 0.685 2.88 0.845 3.14 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.44 5.68 ; 
                RECT 0.175 4 0.335 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.44 0.22 ; 
                RECT 0.175 0 0.335 3.14 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.635 3.53 0.895 3.79 ; 
            RECT 0.685 3.53 0.845 4.26 ; 
    END 
END TIELO 
MACRO INV_2
    CLASS CORE ;
    FOREIGN INV_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.92 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.55 2.59 0.71 4.91 ; 
                RECT 1.57 2.59 1.78 4.91 ; 
                RECT 0.55 3.49 1.78 3.65 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 1.92 5.68 ; 
                RECT 1.06 3.97 1.22 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 1.92 0.22 ; 
                RECT 1.06 0 1.22 3.19 ; 
        END 
    END VSS 
END INV_2 
MACRO INV_4
    CLASS CORE ;
    FOREIGN INV_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.36 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.55 2.59 0.71 4.91 ; 
                RECT 1.57 2.59 1.73 4.91 ; 
                RECT 2.59 2.59 3.22 4.91 ; 
                RECT 0.55 3.49 3.22 3.65 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 3.36 5.68 ; 
                RECT 1.06 3.97 1.22 5.46 ; 
                RECT 2.08 3.97 2.24 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 3.36 0.22 ; 
                RECT 1.06 0 1.22 3.19 ; 
                RECT 2.08 0 2.24 3.19 ; 
        END 
    END VSS 
END INV_4 
MACRO INV_8
    CLASS CORE ;
    FOREIGN INV_8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.28 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.55 2.59 0.71 4.91 ; 
                RECT 1.57 2.59 1.73 4.91 ; 
                RECT 2.59 2.59 2.75 4.91 ; 
                RECT 3.61 2.59 3.77 4.91 ; 
                RECT 4.63 2.59 5.14 4.91 ; 
                RECT 0.55 3.49 5.14 3.65 ; 
        END 
    END Y 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 5.28 5.68 ; 
                RECT 1.06 3.97 1.22 5.46 ; 
                RECT 2.08 3.97 2.24 5.46 ; 
                RECT 3.1 3.97 3.26 5.46 ; 
                RECT 4.12 3.97 4.28 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 5.28 0.22 ; 
                RECT 1.06 0 1.22 3.19 ; 
                RECT 2.08 0 2.24 3.19 ; 
                RECT 3.1 0 3.26 3.19 ; 
                RECT 4.12 0 4.28 3.19 ; 
        END 
    END VSS 
END INV_8 
MACRO BUF_1
    CLASS CORE ;
    FOREIGN BUF_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.1 2.59 2.74 4.91 ; 
        END 
    END X 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 2.88 5.68 ; 
                RECT 0.55 3.95 0.71 5.46 ; 
                RECT 1.59 3.97 1.75 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 2.88 0.22 ; 
                RECT 0.55 0 0.71 3.14 ; 
                RECT 1.59 0 1.75 3.19 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.06 2.88 1.22 4.55 ; 
            RECT 1.15 3.44 1.41 3.7 ; 
            RECT 1.06 3.49 1.41 3.65 ; 
    END 
END BUF_1 
MACRO BUF_2
    CLASS CORE ;
    FOREIGN BUF_2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.36 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.59 2.59 1.75 4.91 ; 
                RECT 2.61 2.59 3.22 4.91 ; 
                RECT 1.59 3.49 3.22 3.65 ; 
        END 
    END X 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 3.36 5.68 ; 
                RECT 0.55 3.95 0.71 5.46 ; 
                RECT 2.1 3.97 2.26 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 3.36 0.22 ; 
                RECT 0.55 0 0.71 3.14 ; 
                RECT 2.1 0 2.26 3.19 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.06 2.88 1.22 4.55 ; 
            RECT 1.15 3.44 1.41 3.7 ; 
            RECT 1.06 3.49 1.41 3.65 ; 
    END 
END BUF_2 
MACRO BUF_4
    CLASS CORE ;
    FOREIGN BUF_4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.59 2.59 1.75 4.91 ; 
                RECT 2.61 2.59 2.77 4.91 ; 
                RECT 3.63 2.59 4.18 4.91 ; 
                RECT 1.59 3.49 4.18 3.65 ; 
        END 
    END X 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 4.32 5.68 ; 
                RECT 0.55 3.97 0.71 5.46 ; 
                RECT 2.1 3.97 2.26 5.46 ; 
                RECT 3.12 3.97 3.28 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.32 0.22 ; 
                RECT 0.55 0 0.71 3.19 ; 
                RECT 2.1 0 2.26 3.19 ; 
                RECT 3.12 0 3.28 3.19 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.06 2.59 1.22 4.91 ; 
            RECT 1.15 3.44 1.41 3.7 ; 
            RECT 1.06 3.49 1.41 3.65 ; 
    END 
END BUF_4 
MACRO BUF_8
    CLASS CORE ;
    FOREIGN BUF_8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.72 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.1 2.59 2.26 4.91 ; 
                RECT 3.12 2.59 3.28 4.91 ; 
                RECT 4.14 2.59 4.3 4.91 ; 
                RECT 5.16 2.59 5.32 4.91 ; 
                RECT 6.18 2.59 6.58 4.91 ; 
                RECT 2.1 3.49 6.58 3.65 ; 
        END 
    END X 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 6.72 5.68 ; 
                RECT 1.06 3.97 1.22 5.46 ; 
                RECT 2.61 3.97 2.77 5.46 ; 
                RECT 3.63 3.97 3.79 5.46 ; 
                RECT 4.65 3.97 4.81 5.46 ; 
                RECT 5.67 3.97 5.83 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 6.72 0.22 ; 
                RECT 1.06 0 1.22 3.19 ; 
                RECT 2.61 0 2.77 3.19 ; 
                RECT 3.63 0 3.79 3.19 ; 
                RECT 4.65 0 4.81 3.19 ; 
                RECT 5.67 0 5.83 3.19 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.55 2.59 0.71 4.91 ; 
            RECT 1.57 2.59 1.73 4.91 ; 
            RECT 1.66 3.44 1.92 3.7 ; 
            RECT 0.55 3.49 1.92 3.65 ; 
    END 
END BUF_8 
MACRO CLKBUF
    CLASS CORE ;
    FOREIGN CLKBUF 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.32 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 5.06 ; 
                RECT 0.11 3.44 0.37 3.7 ; 
        END 
    END A 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.59 2.635 1.75 4.95 ; 
                RECT 2.61 2.635 2.77 4.95 ; 
                RECT 3.63 2.635 4.18 4.95 ; 
                RECT 1.59 3.49 4.18 3.65 ; 
        END 
    END X 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 4.32 5.68 ; 
                RECT 0.55 4.01 0.71 5.46 ; 
                RECT 2.1 4.01 2.26 5.46 ; 
                RECT 3.12 4.01 3.28 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 4.32 0.22 ; 
                RECT 0.55 0 0.71 3.235 ; 
                RECT 2.1 0 2.26 3.235 ; 
                RECT 3.12 0 3.28 3.235 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.06 2.635 1.22 4.95 ; 
            RECT 1.15 3.44 1.41 3.7 ; 
            RECT 1.06 3.49 1.41 3.65 ; 
    END 
END CLKBUF 
END LIBRARY 

