*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE "none"
*VENDOR "PECAN"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
in I
out1 O

*D_NET n1 0.465
*CONN
*I drv:Y O
*I rcv1:A I
*CAP
1 drv:Y 0.2325
2 rcv1:A 0.2325
*RES
1 drv:Y rcv1:A 0.002575
*END
