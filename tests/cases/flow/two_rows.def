VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 16320 6720 ) ;
ROW ROW_0 GravelSite 0 0 N DO 34 BY 1 STEP 480 0 ;
ROW ROW_1 GravelSite 0 3360 FS DO 34 BY 1 STEP 480 0 ;
TRACKS X 240 DO 34 STEP 480 LAYER Metal1 ;
COMPONENTS 25 ;
    - TAP_0 TAP + SOURCE DIST + FIXED ( 0 0 ) N ;
    - u_inv INV_X1 + PLACED ( 1440 0 ) N ;
    - u_nand NAND2_X1 + PLACED ( 2880 0 ) FN ;
    - u_aoi AOI21_X1 + PLACED ( 4800 0 ) N ;
    - FILLER_0_15 FILL1 + SOURCE DIST + PLACED ( 7200 0 ) N ;
    - FILLER_0_16 FILL1 + SOURCE DIST + PLACED ( 7680 0 ) N ;
    - FILLER_0_17 FILL1 + SOURCE DIST + PLACED ( 8160 0 ) N ;
    - FILLER_0_18 FILL1 + SOURCE DIST + PLACED ( 8640 0 ) N ;
    - FILLER_0_19 FILL1 + SOURCE DIST + PLACED ( 9120 0 ) N ;
    - FILLER_0_20 FILL1 + SOURCE DIST + PLACED ( 9600 0 ) N ;
    - FILLER_0_21 FILL1 + SOURCE DIST + PLACED ( 10080 0 ) N ;
    - FILLER_0_22 FILL1 + SOURCE DIST + PLACED ( 10560 0 ) N ;
    - FILLER_0_23 FILL1 + SOURCE DIST + PLACED ( 11040 0 ) N ;
    - FILLER_0_24 FILL1 + SOURCE DIST + PLACED ( 11520 0 ) N ;
    - FILLER_0_25 FILL1 + SOURCE DIST + PLACED ( 12000 0 ) N ;
    - FILLER_0_26 FILL1 + SOURCE DIST + PLACED ( 12480 0 ) N ;
    - FILLER_0_27 FILL1 + SOURCE DIST + PLACED ( 12960 0 ) N ;
    - FILLER_0_28 FILL1 + SOURCE DIST + PLACED ( 13440 0 ) N ;
    - FILLER_0_29 FILL1 + SOURCE DIST + PLACED ( 13920 0 ) N ;
    - FILLER_0_30 FILL1 + SOURCE DIST + PLACED ( 14400 0 ) N ;
    - TAP_1 TAP + SOURCE DIST + FIXED ( 14880 0 ) N ;
    - TAP_2 TAP + SOURCE DIST + FIXED ( 0 3360 ) FS ;
    - u_dff DFFR_X1 + PLACED ( 1440 3360 ) FS ;
    - FILLER_1_30 FILL1 + SOURCE DIST + PLACED ( 14400 3360 ) S ;
    - TAP_3 TAP + SOURCE DIST + FIXED ( 14880 3360 ) FS ;
END COMPONENTS
PINS 0 ;
END PINS
NETS 0 ;
END NETS
END DESIGN
