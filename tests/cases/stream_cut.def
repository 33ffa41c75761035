VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN case_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6720 10080 ) ;
COMPONENTS 2 ;
    - inv1 INV_T + PLACED ( 1920 5040 ) N ;
    - tap1 TAP_T + PLACED ( 3360 5040 ) N ;
END COMPONENTS
PINS 2 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
