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
    SIZE 11.52 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 2.1 ; 
                RECT 3.95 1.84 4.21 2.1 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 2.1 ; 
                RECT 4.43 1.84 4.69 2.1 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 2.1 ; 
                RECT 4.91 1.84 5.17 2.1 ; 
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
                RECT 2.62 2.93 2.78 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.78 3.65 ; 
                RECT 3.745 2.29 3.905 3.23 ; 
                RECT 2.62 2.98 3.905 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 11.52 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.13 4 3.29 5.46 ; 
                RECT 6.235 4.05 6.395 5.46 ; 
                RECT 7.255 4.05 7.415 5.46 ; 
                RECT 8.275 4.05 8.435 5.46 ; 
                RECT 9.295 4.05 9.455 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 11.52 0.22 ; 
                RECT 5.725 0 5.885 3.23 ; 
                RECT 6.235 0 6.395 3.24 ; 
                RECT 7.255 0 7.415 3.24 ; 
                RECT 8.275 0 8.435 3.24 ; 
                RECT 9.295 0 9.455 3.24 ; 
                RECT 10.315 0 10.475 3.23 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 5.215 2.29 5.375 3.23 ; 
            RECT 3.05 3.425 3.37 3.715 ; 
            RECT 5.39 3.425 5.71 3.715 ; 
            RECT 6.745 2.98 6.905 4.31 ; 
            RECT 7.205 3.44 7.465 3.7 ; 
            RECT 6.745 3.49 7.465 3.65 ; 
            RECT 7.765 2.98 7.925 4.31 ; 
            RECT 8.225 3.44 8.485 3.7 ; 
            RECT 7.765 3.49 8.485 3.65 ; 
            RECT 8.785 2.98 8.945 4.31 ; 
            RECT 9.245 3.44 9.505 3.7 ; 
            RECT 8.785 3.49 9.505 3.65 ; 
            RECT 9.805 2.98 9.965 4.31 ; 
            RECT 10.825 2.29 10.985 3.23 ; 
            RECT 10.265 3.44 10.525 3.7 ; 
            RECT 9.805 3.49 10.525 3.65 ; 
            RECT 6.155 3.425 6.475 3.715 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 10.745 2.915 11.065 3.205 ; 
        LAYER Metal2 ;
            RECT 0.575 3.425 6.46 3.715 ; 
            RECT 1.725 2.915 11.05 3.205 ; 
    END 
END NAND3_PHS1 
MACRO NAND5_PHS1
    CLASS CORE ;
    FOREIGN NAND5_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12.48 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 1.7 ; 
                RECT 3.95 1.44 4.21 1.7 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 1.7 ; 
                RECT 4.43 1.44 4.69 1.7 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 1.7 ; 
                RECT 4.91 1.44 5.17 1.7 ; 
        END 
    END A3 
    PIN A4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.42 0.4 5.62 1.7 ; 
                RECT 5.39 1.44 5.65 1.7 ; 
        END 
    END A4 
    PIN A5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.9 0.4 6.1 1.7 ; 
                RECT 5.87 1.44 6.13 1.7 ; 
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
                RECT 2.62 2.93 2.78 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.78 3.65 ; 
                RECT 3.745 1.92 3.905 3.2 ; 
                RECT 2.62 2.98 3.905 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 12.48 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.13 4 3.29 5.46 ; 
                RECT 7.195 4.05 7.355 5.46 ; 
                RECT 8.215 4.05 8.375 5.46 ; 
                RECT 9.235 4.05 9.395 5.46 ; 
                RECT 10.255 4.05 10.415 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 12.48 0.22 ; 
                RECT 6.685 0 6.845 3.2 ; 
                RECT 7.195 0 7.355 3.24 ; 
                RECT 8.215 0 8.375 3.24 ; 
                RECT 9.235 0 9.395 3.24 ; 
                RECT 10.255 0 10.415 3.24 ; 
                RECT 11.275 0 11.435 3.2 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 6.175 1.92 6.335 3.2 ; 
            RECT 3.05 3.425 3.37 3.715 ; 
            RECT 6.35 3.425 6.67 3.715 ; 
            RECT 7.705 2.98 7.865 4.31 ; 
            RECT 8.165 3.44 8.425 3.7 ; 
            RECT 7.705 3.49 8.425 3.65 ; 
            RECT 8.725 2.98 8.885 4.31 ; 
            RECT 9.185 3.44 9.445 3.7 ; 
            RECT 8.725 3.49 9.445 3.65 ; 
            RECT 9.745 2.98 9.905 4.31 ; 
            RECT 10.205 3.44 10.465 3.7 ; 
            RECT 9.745 3.49 10.465 3.65 ; 
            RECT 10.765 2.98 10.925 4.31 ; 
            RECT 11.785 1.92 11.945 3.2 ; 
            RECT 11.225 3.44 11.485 3.7 ; 
            RECT 10.765 3.49 11.485 3.65 ; 
            RECT 7.115 3.425 7.435 3.715 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 11.705 2.915 12.025 3.205 ; 
        LAYER Metal2 ;
            RECT 0.575 3.425 7.42 3.715 ; 
            RECT 1.725 2.915 12.01 3.205 ; 
    END 
END NAND5_PHS1 
MACRO NAND7_PHS1
    CLASS CORE ;
    FOREIGN NAND7_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 13.44 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 1.3 ; 
                RECT 3.95 1.04 4.21 1.3 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 1.3 ; 
                RECT 4.43 1.04 4.69 1.3 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 1.3 ; 
                RECT 4.91 1.04 5.17 1.3 ; 
        END 
    END A3 
    PIN A4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.42 0.4 5.62 1.3 ; 
                RECT 5.39 1.04 5.65 1.3 ; 
        END 
    END A4 
    PIN A5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.9 0.4 6.1 1.3 ; 
                RECT 5.87 1.04 6.13 1.3 ; 
        END 
    END A5 
    PIN A6 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.38 0.4 6.58 1.3 ; 
                RECT 6.35 1.04 6.61 1.3 ; 
        END 
    END A6 
    PIN A7 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.86 0.4 7.06 1.3 ; 
                RECT 6.83 1.04 7.09 1.3 ; 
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
                RECT 2.62 2.93 2.78 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.78 3.65 ; 
                RECT 3.745 1.55 3.905 3.17 ; 
                RECT 2.62 2.98 3.905 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 13.44 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.13 4 3.29 5.46 ; 
                RECT 8.155 4.05 8.315 5.46 ; 
                RECT 9.175 4.05 9.335 5.46 ; 
                RECT 10.195 4.05 10.355 5.46 ; 
                RECT 11.215 4.05 11.375 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 13.44 0.22 ; 
                RECT 7.645 0 7.805 3.17 ; 
                RECT 8.155 0 8.315 3.24 ; 
                RECT 9.175 0 9.335 3.24 ; 
                RECT 10.195 0 10.355 3.24 ; 
                RECT 11.215 0 11.375 3.24 ; 
                RECT 12.235 0 12.395 3.17 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 7.135 1.55 7.295 3.17 ; 
            RECT 3.05 3.425 3.37 3.715 ; 
            RECT 7.31 3.425 7.63 3.715 ; 
            RECT 8.665 2.98 8.825 4.31 ; 
            RECT 9.125 3.44 9.385 3.7 ; 
            RECT 8.665 3.49 9.385 3.65 ; 
            RECT 9.685 2.98 9.845 4.31 ; 
            RECT 10.145 3.44 10.405 3.7 ; 
            RECT 9.685 3.49 10.405 3.65 ; 
            RECT 10.705 2.98 10.865 4.31 ; 
            RECT 11.165 3.44 11.425 3.7 ; 
            RECT 10.705 3.49 11.425 3.65 ; 
            RECT 11.725 2.98 11.885 4.31 ; 
            RECT 12.745 1.55 12.905 3.17 ; 
            RECT 12.185 3.44 12.445 3.7 ; 
            RECT 11.725 3.49 12.445 3.65 ; 
            RECT 8.075 3.425 8.395 3.715 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 12.665 2.915 12.985 3.205 ; 
        LAYER Metal2 ;
            RECT 0.575 3.425 8.38 3.715 ; 
            RECT 1.725 2.915 12.97 3.205 ; 
    END 
END NAND7_PHS1 
MACRO NAND9_PHS1
    CLASS CORE ;
    FOREIGN NAND9_PHS1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 14.4 BY 5.46 ;
    SYMMETRY X Y ;
    SITE branchsense_site ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.98 0.4 4.18 1.1 ; 
                RECT 3.95 0.84 4.21 1.1 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.46 0.4 4.66 1.1 ; 
                RECT 4.43 0.84 4.69 1.1 ; 
        END 
    END A2 
    PIN A3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.94 0.4 5.14 1.1 ; 
                RECT 4.91 0.84 5.17 1.1 ; 
        END 
    END A3 
    PIN A4 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.42 0.4 5.62 1.1 ; 
                RECT 5.39 0.84 5.65 1.1 ; 
        END 
    END A4 
    PIN A5 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.9 0.4 6.1 1.1 ; 
                RECT 5.87 0.84 6.13 1.1 ; 
        END 
    END A5 
    PIN A6 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.38 0.4 6.58 1.1 ; 
                RECT 6.35 0.84 6.61 1.1 ; 
        END 
    END A6 
    PIN A7 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.86 0.4 7.06 1.1 ; 
                RECT 6.83 0.84 7.09 1.1 ; 
        END 
    END A7 
    PIN A8 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.34 0.4 7.54 1.1 ; 
                RECT 7.31 0.84 7.57 1.1 ; 
        END 
    END A8 
    PIN A9 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.82 0.4 8.02 1.1 ; 
                RECT 7.79 0.84 8.05 1.1 ; 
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
                RECT 2.62 2.93 2.78 4.26 ; 
                RECT 1.6 3.44 1.86 3.7 ; 
                RECT 1.6 3.49 2.78 3.65 ; 
                RECT 3.745 1.28 3.905 3.24 ; 
                RECT 2.62 2.98 3.905 3.14 ; 
        END 
    END HB 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 5.24 14.4 5.68 ; 
                RECT 0.64 4 0.8 5.46 ; 
                RECT 1.79 4 1.95 5.46 ; 
                RECT 3.13 4 3.29 5.46 ; 
                RECT 9.115 4.05 9.275 5.46 ; 
                RECT 10.135 4.05 10.295 5.46 ; 
                RECT 11.155 4.05 11.315 5.46 ; 
                RECT 12.175 4.05 12.335 5.46 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 -0.22 14.4 0.22 ; 
                RECT 8.605 0 8.765 3.24 ; 
                RECT 9.115 0 9.275 3.24 ; 
                RECT 10.135 0 10.295 3.24 ; 
                RECT 11.155 0 11.315 3.24 ; 
                RECT 12.175 0 12.335 3.24 ; 
                RECT 13.195 0 13.355 3.24 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 8.095 1.28 8.255 3.24 ; 
            RECT 3.05 3.425 3.37 3.715 ; 
            RECT 8.27 3.425 8.59 3.715 ; 
            RECT 9.625 2.98 9.785 4.31 ; 
            RECT 10.085 3.44 10.345 3.7 ; 
            RECT 9.625 3.49 10.345 3.65 ; 
            RECT 10.645 2.98 10.805 4.31 ; 
            RECT 11.105 3.44 11.365 3.7 ; 
            RECT 10.645 3.49 11.365 3.65 ; 
            RECT 11.665 2.98 11.825 4.31 ; 
            RECT 12.125 3.44 12.385 3.7 ; 
            RECT 11.665 3.49 12.385 3.65 ; 
            RECT 12.685 2.98 12.845 4.31 ; 
            RECT 13.705 1.28 13.865 3.24 ; 
            RECT 13.145 3.44 13.405 3.7 ; 
            RECT 12.685 3.49 13.405 3.65 ; 
            RECT 9.035 3.425 9.355 3.715 ; 
            RECT 1.71 2.915 2.03 3.205 ; 
            RECT 13.625 2.915 13.945 3.205 ; 
        LAYER Metal2 ;
            RECT 0.575 3.425 9.34 3.715 ; 
            RECT 1.725 2.915 13.93 3.205 ; 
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

