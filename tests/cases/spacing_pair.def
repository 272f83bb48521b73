VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN spacing_pair ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 130000 20160 ) ;
COMPONENTS 5 ;
    - slice\[0\].ff_a spacing_cell + PLACED ( 0 0 ) N ;
    - slice\[0\].ff_b spacing_cell + PLACED ( 7600 0 ) FN ;
    - slice\[0\].ff_c spacing_cell + PLACED ( 120000 0 ) FS ;
    - FILLER_0_0 ibdual_fill_1 + SOURCE DIST
      + PLACED ( 4800 10080 ) N ;
    - TAP_0 ibdual_tap_1 + FIXED ( 0 10080 ) S ;
END COMPONENTS
END DESIGN
