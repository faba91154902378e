*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*D_NET sel 0.0035
*CAP
1 sel:0 0.00l5
*END
