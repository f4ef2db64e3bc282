VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN wg_case_clock_gate ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30000 10880 ) ;
COMPONENTS 3 ;
    - u_cg0 wg_icgrx_1 + PLACED ( 0 0 ) N ;
    - u_latch wg_dlrx2_1 + PLACED ( 2760 0 ) N ;
    - u_inv wg_rxinv_1 + PLACED ( 11040 0 ) N ;
END COMPONENTS
PINS 7 ;
    - WE0 + NET WE0 + DIRECTION INPUT + USE SIGNAL ;
    - CLK + NET CLK + DIRECTION INPUT + USE SIGNAL ;
    - D[0] + NET D[0] + DIRECTION INPUT + USE SIGNAL ;
    - D[1] + NET D[1] + DIRECTION INPUT + USE SIGNAL ;
    - Q[0] + NET Q[0] + DIRECTION OUTPUT + USE SIGNAL ;
    - Q[1] + NET Q[1] + DIRECTION OUTPUT + USE SIGNAL ;
    - Y + NET Y + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
NETS 8 ;
    - WE0 ( PIN WE0 ) ( u_cg0 GATE ) + USE SIGNAL ;
    - CLK ( PIN CLK ) ( u_cg0 CLK ) + USE SIGNAL ;
    - gclk0 ( u_cg0 GCLK ) ( u_latch GATE ) + USE SIGNAL ;
    - D[0] ( PIN D[0] ) ( u_latch D0 ) ( u_inv A ) + USE SIGNAL ;
    - D[1] ( PIN D[1] ) ( u_latch D1 ) + USE SIGNAL ;
    - Q[0] ( PIN Q[0] ) ( u_latch Q0 ) + USE SIGNAL ;
    - Q[1] ( PIN Q[1] ) ( u_latch Q1 ) + USE SIGNAL ;
    - Y ( PIN Y ) ( u_inv Y ) + USE SIGNAL ;
END NETS
END DESIGN
