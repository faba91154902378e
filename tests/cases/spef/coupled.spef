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
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 u1
*2 n\[3\]
*3 out

*PORTS
*3 O

*D_NET *2 1.5
*CONN
*I *1:Y O *D sg13g2_inv_1
*P *3 O
*CAP
1 *2:0 0.5
2 *2:1 0.5
3 *2:1 other:4 0.3
4 *3 0.2
*RES
1 *1:Y *2:0 20
2 *2:0 *2:1 5.15
3 *2:1 *3 20
*END
