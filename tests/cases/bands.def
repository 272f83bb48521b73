VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN bands ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 48000 7560 ) ;
ROW ROW_0 CoreSite 0 0 N DO 100 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 100 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - slice\[0\].copy_a sg13g2_inv_1 + PLACED ( 12960 0 ) N ;
    - clock_vote.out sg13g2_inv_1 + PLACED ( 16800 0 ) N ;
    - slice\[0\].copy_b sg13g2_inv_1 + PLACED ( 33600 3780 ) FS ;
    - FILLER_0 sg13g2_fill_2 + PLACED ( 14400 0 ) N ;
    - FILLER_1 sg13g2_fill_2 + PLACED ( 15360 0 ) N ;
END COMPONENTS
END DESIGN
