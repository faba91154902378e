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

*D_NET looped 1.0
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 looped:0 0.5
2 looped:1 0.5
*RES
1 u1:Y looped:0 20
2 looped:0 looped:1 5
3 looped:1 looped:0 7
4 looped:1 u2:A 20
*END

*D_NET floating 1.0
*CONN
*I u1:Y O
*I u2:A I
*I u3:A I
*CAP
1 floating:0 1.0
*RES
1 u1:Y floating:0 20
2 floating:0 u2:A 20
*END

*D_NET undriven 1.0
*CONN
*I u2:A I
*I u3:A I
*CAP
1 undriven:0 1.0
*RES
1 u2:A undriven:0 20
2 undriven:0 u3:A 20
*END

*D_NET two_drivers 1.0
*CONN
*I u1:Y O
*I u4:Y O
*CAP
1 two_drivers:0 1.0
*RES
1 u1:Y two_drivers:0 20
2 two_drivers:0 u4:Y 20
*END

*D_NET inout 1.0
*CONN
*I u1:Y O
*P pad B
*CAP
1 inout:0 1.0
*RES
1 u1:Y inout:0 20
2 inout:0 pad 20
*END

*D_NET zero 1.0
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 zero:0 0.5
2 zero:1 0.5
*RES
1 u1:Y zero:0 20
2 zero:0 zero:1 0
3 zero:1 u2:A 20
*END

*D_NET stray 1.0
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 stray:0 0.5
2 elsewhere:1 other:2 0.5
*RES
1 u1:Y stray:0 20
2 stray:0 u2:A 20
*END
