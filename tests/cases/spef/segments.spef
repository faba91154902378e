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

*D_NET exact 0.9302
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*CAP
1 exact:0 0.4651
2 exact:1 0.4651
*RES
1 exact:0 u1:Y 20
2 exact:0 exact:1 5.15
3 exact:1 u2:A 20
4 exact:1 exact:1 0.001
*END

*D_NET past 1.0
*CONN
*I u1:Y O *D sg13g2_inv_1
*I u3:A I *D sg13g2_inv_1
*CAP
1 past:0 0.5
2 past:1 0.5
*RES
1 past:0 u1:Y 20
2 past:0 past:1 5.150515
3 past:1 u3:A 20
*END

*D_NET split 1.28
*CONN
*I u4:Y O *D sg13g2_inv_1
*I u5:A I *D sg13g2_inv_1
*CAP
1 split:0 0.2
2 split:1 0.64
3 split:2 0.44
*RES
1 split:0 u4:Y 20
2 split:0 split:1 2.06
3 split:1 split:2 5.665
4 split:2 u5:A 20
*END

*D_NET uneven 1.0
*CONN
*I u6:Y O *D sg13g2_inv_1
*I u7:A I *D sg13g2_inv_1
*CAP
1 uneven:0 0
2 uneven:1 0
3 uneven:2 1.0
*RES
1 uneven:0 u6:Y 20
2 uneven:0 uneven:1 5.15
3 uneven:1 uneven:2 5.15
4 uneven:2 u7:A 20
*END

*D_NET within 0.9302
*CONN
*I u8:Y O *D sg13g2_inv_1
*I u9:A I *D sg13g2_inv_1
*CAP
1 within:0 0.4651
2 within:1 0.4651
*RES
1 within:0 u8:Y 20
2 within:0 within:1 5.1500025
3 within:1 u9:A 20
*END

*D_NET beyond 0.9302
*CONN
*I u8:Y O *D sg13g2_inv_1
*I u10:A I *D sg13g2_inv_1
*CAP
1 beyond:0 0.4651
2 beyond:1 0.4651
*RES
1 beyond:0 u8:Y 20
2 beyond:0 beyond:1 5.15001
3 beyond:1 u10:A 20
*END
