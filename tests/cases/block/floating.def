VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wg_case_floating ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10880 ) ;
COMPONENTS 2 ;
    - rx_a wg_rxinv_1 + PLACED ( 0 0 ) N ;
    - rx_b wg_rxnor2_1 + PLACED ( 2760 0 ) N ;
END COMPONENTS
PINS 3 ;
    - RA[0] + NET RA[0] + DIRECTION INPUT + USE SIGNAL ;
    - RA[1] + NET RA[1] + DIRECTION INPUT + USE SIGNAL ;
    - Q[1] + NET Q[1] + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 3 ;
    - RA[0] ( PIN RA[0] ) ( rx_a A ) ( rx_b A ) ( rx_b B ) + USE SIGNAL ;
    - RA[1] ( PIN RA[1] ) + USE SIGNAL ;
    - Q[1] ( PIN Q[1] ) ( rx_b Y ) + USE SIGNAL ;
END NETS
END DESIGN
