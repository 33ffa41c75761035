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
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 2160 360 ) N ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 6360 7560 ) N ;
END PINS
NETS 2 ;
    - A ( PIN A ) ( inv1 A ) + USE SIGNAL
      + ROUTED Metal2 200 ( 2160 0 ) ( 2160 7560 ) ;
    - Y ( PIN Y ) ( inv1 Y ) + USE SIGNAL
      + ROUTED Metal3 200 ( 3120 7560 ) ( 6720 7560 ) ;
END NETS
END DESIGN
