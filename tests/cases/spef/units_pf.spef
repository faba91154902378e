*SPEF "ieee 1481-1999"
*DESIGN "cases"
*DATE ""
*VENDOR "dapath"
*PROGRAM "hand"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1000 PS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1000 MH

*D_NET n1 0.0015
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*CAP
1 n1:0 0.0005
2 n1:1 0.001
*RES
1 u1:Y n1:0 0.02
2 n1:0 n1:1 0.0125
3 n1:1 u2:A 0.02
*END
