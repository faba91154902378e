*SPEF "ieee 1481-1999"
*DESIGN "cases"
*DATE ""
*VENDOR "dapath"
*PROGRAM "dapath tests"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 1.5
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*CAP
1 n1:0 0.5
2 n1:1 0x1p-12
*RES
1 u1:Y n1:0 20
2 n1:0 n1:1 12.5
3 n1:1 u2:A 20
*END
