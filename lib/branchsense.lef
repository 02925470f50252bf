VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
SITE branchsense_site
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 5.46 ;
END branchsense_site
MACRO NAND3_PHS1
    CLASS CORE ;
    FOREIGN NAND3_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 5.76 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.5 0.4 3.7 2.1 ; 
                RECT 3.47 1.84 3.73 2.1 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 2.1 ; 
                RECT 3.95 1.84 4.21 2.1 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 2.1 ; 
                RECT 4.43 1.84 4.69 2.1 ; 
        END 
    END A3 
    PIN CLK 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.4 0.82 3.57 ; 
                RECT 0.56 3.425 0.88 3.715 ; 
        END 
    END CLK 
    PIN H 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.1 0.4 1.3 2.43 ; 
                RECT 1.15 2.93 1.31 4.26 ; 
                RECT 1.74 2.22 2 2.48 ; 
                RECT 1.15 2.27 1.31 3.19 ; 
                RECT 1.15 2.27 2 2.43 ; 
        END 
    END H 
    PIN HB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.54 0.4 2.74 3.19 ; 
                RECT 2.52 2.93 2.68 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.68 3.65 ; 
                RECT 3.265 2.29 3.425 3.23 ; 
                RECT 2.52 2.98 3.425 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 5.76 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.03 4 3.19 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 5.76 0.22 ; 
                RECT 5.245 0 5.405 3.23 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 4.735 2.29 4.895 3.23 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 4.655 2.915 4.975 3.205 ; 
            RECT 4.91 3.425 5.23 3.715 ; 
            RECT 2.95 3.425 3.27 3.715 ; 
        LAYER Metal2 ;
            RECT 1.725 2.915 4.96 3.205 ; 
            RECT 0.575 3.425 5.215 3.715 ; 
    END 
END NAND3_PHS1 
MACRO NAND5_PHS1
    CLASS CORE ;
    FOREIGN NAND5_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.72 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.5 0.4 3.7 1.7 ; 
                RECT 3.47 1.44 3.73 1.7 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 1.7 ; 
                RECT 3.95 1.44 4.21 1.7 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 1.7 ; 
                RECT 4.43 1.44 4.69 1.7 ; 
        END 
    END A3 
    PIN A4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 1.7 ; 
                RECT 4.91 1.44 5.17 1.7 ; 
        END 
    END A4 
    PIN A5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.42 0.4 5.62 1.7 ; 
                RECT 5.39 1.44 5.65 1.7 ; 
        END 
    END A5 
    PIN CLK 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.4 0.82 3.57 ; 
                RECT 0.56 3.425 0.88 3.715 ; 
        END 
    END CLK 
    PIN H 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.1 0.4 1.3 2.43 ; 
                RECT 1.15 2.93 1.31 4.26 ; 
                RECT 1.74 2.22 2 2.48 ; 
                RECT 1.15 2.27 1.31 3.19 ; 
                RECT 1.15 2.27 2 2.43 ; 
        END 
    END H 
    PIN HB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.54 0.4 2.74 3.19 ; 
                RECT 2.52 2.93 2.68 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.68 3.65 ; 
                RECT 3.265 1.92 3.425 3.2 ; 
                RECT 2.52 2.98 3.425 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 6.72 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.03 4 3.19 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 6.72 0.22 ; 
                RECT 6.205 0 6.365 3.2 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 5.695 1.92 5.855 3.2 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 5.615 2.915 5.935 3.205 ; 
            RECT 5.87 3.425 6.19 3.715 ; 
            RECT 2.95 3.425 3.27 3.715 ; 
        LAYER Metal2 ;
            RECT 1.725 2.915 5.92 3.205 ; 
            RECT 0.575 3.425 6.175 3.715 ; 
    END 
END NAND5_PHS1 
MACRO NAND7_PHS1
    CLASS CORE ;
    FOREIGN NAND7_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.68 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.5 0.4 3.7 1.3 ; 
                RECT 3.47 1.04 3.73 1.3 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 1.3 ; 
                RECT 3.95 1.04 4.21 1.3 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 1.3 ; 
                RECT 4.43 1.04 4.69 1.3 ; 
        END 
    END A3 
    PIN A4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 1.3 ; 
                RECT 4.91 1.04 5.17 1.3 ; 
        END 
    END A4 
    PIN A5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.42 0.4 5.62 1.3 ; 
                RECT 5.39 1.04 5.65 1.3 ; 
        END 
    END A5 
    PIN A6 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.9 0.4 6.1 1.3 ; 
                RECT 5.87 1.04 6.13 1.3 ; 
        END 
    END A6 
    PIN A7 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.38 0.4 6.58 1.3 ; 
                RECT 6.35 1.04 6.61 1.3 ; 
        END 
    END A7 
    PIN CLK 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.4 0.82 3.57 ; 
                RECT 0.56 3.425 0.88 3.715 ; 
        END 
    END CLK 
    PIN H 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.1 0.4 1.3 2.43 ; 
                RECT 1.15 2.93 1.31 4.26 ; 
                RECT 1.74 2.22 2 2.48 ; 
                RECT 1.15 2.27 1.31 3.19 ; 
                RECT 1.15 2.27 2 2.43 ; 
        END 
    END H 
    PIN HB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.54 0.4 2.74 3.19 ; 
                RECT 2.52 2.93 2.68 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.68 3.65 ; 
                RECT 3.265 1.55 3.425 3.17 ; 
                RECT 2.52 2.98 3.425 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 7.68 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.03 4 3.19 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 7.68 0.22 ; 
                RECT 7.165 0 7.325 3.17 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 6.655 1.55 6.815 3.17 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 6.575 2.915 6.895 3.205 ; 
            RECT 6.83 3.425 7.15 3.715 ; 
            RECT 2.95 3.425 3.27 3.715 ; 
        LAYER Metal2 ;
            RECT 1.725 2.915 6.88 3.205 ; 
            RECT 0.575 3.425 7.135 3.715 ; 
    END 
END NAND7_PHS1 
MACRO NAND9_PHS1
    CLASS CORE ;
    FOREIGN NAND9_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 8.64 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.5 0.4 3.7 1.1 ; 
                RECT 3.47 0.84 3.73 1.1 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 1.1 ; 
                RECT 3.95 0.84 4.21 1.1 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 1.1 ; 
                RECT 4.43 0.84 4.69 1.1 ; 
        END 
    END A3 
    PIN A4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 1.1 ; 
                RECT 4.91 0.84 5.17 1.1 ; 
        END 
    END A4 
    PIN A5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.42 0.4 5.62 1.1 ; 
                RECT 5.39 0.84 5.65 1.1 ; 
        END 
    END A5 
    PIN A6 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.9 0.4 6.1 1.1 ; 
                RECT 5.87 0.84 6.13 1.1 ; 
        END 
    END A6 
    PIN A7 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.38 0.4 6.58 1.1 ; 
                RECT 6.35 0.84 6.61 1.1 ; 
        END 
    END A7 
    PIN A8 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.86 0.4 7.06 1.1 ; 
                RECT 6.83 0.84 7.09 1.1 ; 
        END 
    END A8 
    PIN A9 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.34 0.4 7.54 1.1 ; 
                RECT 7.31 0.84 7.57 1.1 ; 
        END 
    END A9 
    PIN CLK 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.4 0.82 3.57 ; 
                RECT 0.56 3.425 0.88 3.715 ; 
        END 
    END CLK 
    PIN H 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.1 0.4 1.3 2.43 ; 
                RECT 1.15 2.93 1.31 4.26 ; 
                RECT 1.74 2.22 2 2.48 ; 
                RECT 1.15 2.27 1.31 3.19 ; 
                RECT 1.15 2.27 2 2.43 ; 
        END 
    END H 
    PIN HB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.54 0.4 2.74 3.19 ; 
                RECT 2.52 2.93 2.68 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.68 3.65 ; 
                RECT 3.265 1.28 3.425 3.24 ; 
                RECT 2.52 2.98 3.425 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 8.64 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.03 4 3.19 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 8.64 0.22 ; 
                RECT 8.125 0 8.285 3.24 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 7.615 1.28 7.775 3.24 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 7.535 2.915 7.855 3.205 ; 
            RECT 7.79 3.425 8.11 3.715 ; 
            RECT 2.95 3.425 3.27 3.715 ; 
        LAYER Metal2 ;
            RECT 1.725 2.915 7.84 3.205 ; 
            RECT 0.575 3.425 8.095 3.715 ; 
    END 
END NAND9_PHS1 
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
MACRO SDL_N
    CLASS CORE ;
    FOREIGN SDL_N 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.88 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.14 0.4 0.34 3.14 ; 
                RECT 0.175 2.88 0.335 3.65 ; 
                RECT 0.175 3.49 0.865 3.65 ; 
                RECT 0.705 3.49 0.865 4.26 ; 
                RECT 0.095 2.105 0.415 2.395 ; 
        END 
    END Q 
    PIN QB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.54 0.4 2.74 3.14 ; 
                RECT 2.295 2.88 2.455 3.65 ; 
                RECT 1.765 3.49 2.455 3.65 ; 
                RECT 1.765 3.49 1.925 4.26 ; 
                RECT 1.055 3.44 1.315 3.7 ; 
                RECT 1.055 3.49 1.925 3.65 ; 
                RECT 2.295 2.88 2.74 3.14 ; 
        END 
    END QB 
    PIN HB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 4.76 0.82 5.06 ; 
                RECT 0.62 4.76 0.97 5.02 ; 
        END 
    END HB 
    PIN H 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.58 4.76 1.78 5.06 ; 
                RECT 1.58 4.76 1.975 5.02 ; 
        END 
    END H 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 2.88 5.68 ; 
                RECT 0.175 4 0.335 5.46 ; 
                RECT 1.235 4 1.395 5.46 ; 
                RECT 2.295 4 2.455 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 2.88 0.22 ; 
                RECT 1.235 0 1.395 3.14 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.685 2.105 2.005 2.395 ; 
        LAYER Metal2 ;
            RECT 0.11 2.105 1.99 2.395 ; 
    END 
END SDL_N 
END LIBRARY 

