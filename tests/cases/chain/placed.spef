*SPEF "ieee 1481-1999"
*DESIGN "chain"
*DATE "11:11:11 Fri 11 11, 1111"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
clk I
din I
q O
rst_n I
side[0] I
side[1] I
side[2] I
side[3] I
side[4] I
side[5] I

*D_NET din 0.00294028
*CONN
*P din I
*I launch:D I *D sg13g2_dfrbp_1
*CAP
1 din:0 0.00147014
2 din:1 0.00147014
*RES
1 din:0 din:1 0.0163837
2 din:0 launch:D 0.02
3 din:1 din 0.02
4 din:1 din:1 1e-06
*END

*D_NET launch_q 0.00186096
*CONN
*I c1:A2 I *D sg13g2_a221oi_1
*I launch:Q O *D sg13g2_dfrbp_1
*CAP
1 launch_q:0 0.000930482
2 launch_q:1 0.000930482
*RES
1 launch_q:0 launch_q:1 0.0103747
2 launch_q:0 c1:A2 0.02
3 launch_q:1 launch:Q 0.02
4 launch_q:1 launch_q:1 1e-06
*END

*D_NET n[1] 0.00130591
*CONN
*I c1:Y O *D sg13g2_a221oi_1
*I c2:A I *D sg13g2_nor3_2
*CAP
1 n[1]:0 0.000652953
2 n[1]:1 0.000652953
*RES
1 n[1]:0 n[1]:1 0.00730888
2 n[1]:0 c2:A 0.02
3 n[1]:1 c1:Y 0.02
4 n[1]:1 n[1]:1 1e-06
*END

*D_NET n[2] 0.00132144
*CONN
*I c2:Y O *D sg13g2_nor3_2
*I c3:S I *D sg13g2_mux2_2
*CAP
1 n[2]:0 0.000660722
2 n[2]:1 0.000660722
*RES
1 n[2]:0 n[2]:1 0.00735317
2 n[2]:0 c3:S 0.02
3 n[2]:1 c2:Y 0.02
4 n[2]:1 n[2]:1 1e-06
*END

*D_NET n[3] 0.000656604
*CONN
*I c3:X O *D sg13g2_mux2_2
*I c4:A I *D sg13g2_xor2_1
*CAP
1 n[3]:0 0.000328302
2 n[3]:1 0.000328302
*RES
1 n[3]:0 n[3]:1 0.00365238
2 n[3]:0 c4:A 0.02
3 n[3]:1 c3:X 0.02
4 n[3]:1 n[3]:1 1e-06
*END

*D_NET n[4] 0.00207748
*CONN
*I c4:X O *D sg13g2_xor2_1
*I c5:A2 I *D sg13g2_a221oi_1
*CAP
1 n[4]:0 0.00103874
2 n[4]:1 0.00103874
*RES
1 n[4]:0 n[4]:0 1e-06
2 n[4]:0 c4:X 0.02
3 n[4]:1 n[4]:0 0.0115628
4 n[4]:1 c5:A2 0.02
*END

*D_NET n[5] 0.00133959
*CONN
*I c5:Y O *D sg13g2_a221oi_1
*I c6:A I *D sg13g2_nor3_2
*CAP
1 n[5]:0 0.000669795
2 n[5]:1 0.000669795
*RES
1 n[5]:0 n[5]:1 0.00747368
2 n[5]:0 c6:A 0.02
3 n[5]:1 c5:Y 0.02
4 n[5]:1 n[5]:1 1e-06
*END

*D_NET n[6] 0.00110064
*CONN
*I c6:Y O *D sg13g2_nor3_2
*I c7:S I *D sg13g2_mux2_2
*CAP
1 n[6]:0 0.000550322
2 n[6]:1 0.000550322
*RES
1 n[6]:0 n[6]:1 0.00611717
2 n[6]:0 c7:S 0.02
3 n[6]:1 c6:Y 0.02
4 n[6]:1 n[6]:1 1e-06
*END

*D_NET n[7] 0.000438872
*CONN
*I c7:X O *D sg13g2_mux2_2
*I c8:A I *D sg13g2_xor2_1
*CAP
1 n[7]:0 0.000219436
2 n[7]:1 0.000219436
*RES
1 n[7]:0 n[7]:0 1e-06
2 n[7]:0 c7:X 0.02
3 n[7]:1 n[7]:0 0.00245603
4 n[7]:1 c8:A 0.02
*END

*D_NET n[8] 0.00042269
*CONN
*I c8:X O *D sg13g2_xor2_1
*I c9:A2 I *D sg13g2_a221oi_1
*CAP
1 n[8]:0 0.000211345
2 n[8]:1 0.000211345
*RES
1 n[8]:0 n[8]:0 1e-06
2 n[8]:0 c8:X 0.02
3 n[8]:1 n[8]:0 0.00236591
4 n[8]:1 c9:A2 0.02
*END

*D_NET n[9] 0.00141684
*CONN
*I c9:Y O *D sg13g2_a221oi_1
*I capture:D I *D sg13g2_dfrbp_1
*CAP
1 n[9]:0 0.000708421
2 n[9]:1 0.000708421
*RES
1 n[9]:0 n[9]:0 1e-06
2 n[9]:0 c9:Y 0.02
3 n[9]:1 n[9]:0 0.00787126
4 n[9]:1 capture:D 0.02
*END

*D_NET q 0.00111533
*CONN
*P q O
*I capture:Q O *D sg13g2_dfrbp_1
*CAP
1 q:0 0.000557664
2 q:1 0.000557664
*RES
1 q:0 q:0 1e-06
2 q:0 capture:Q 0.02
3 q:1 q:0 0.00620678
4 q:1 q 0.02
*END

*D_NET rst_n 0.00678057
*CONN
*P rst_n I
*I capture:RESET_B I *D sg13g2_dfrbp_1
*I launch:RESET_B I *D sg13g2_dfrbp_1
*I side0:RESET_B I *D sg13g2_dfrbp_1
*I side1:RESET_B I *D sg13g2_dfrbp_1
*I side2:RESET_B I *D sg13g2_dfrbp_1
*I side3:RESET_B I *D sg13g2_dfrbp_1
*I side4:RESET_B I *D sg13g2_dfrbp_1
*I side5:RESET_B I *D sg13g2_dfrbp_1
*CAP
1 rst_n:0 0.000256233
2 rst_n:1 0.000881536
3 rst_n:2 0.000294102
4 rst_n:3 0.000272022
5 rst_n:4 0.000462016
6 rst_n:5 0.000815296
7 rst_n:6 0.000485704
8 rst_n:7 0.000504567
9 rst_n:8 0.000762358
10 rst_n:9 0.000771136
11 rst_n:10 0.0012756
*RES
1 rst_n:0 rst_n:1 0.00284538
2 rst_n:0 side5:RESET_B 0.02
3 rst_n:1 side1:RESET_B 0.02
4 rst_n:1 rst_n:5 0.00698082
5 rst_n:5 launch:RESET_B 0.02
6 rst_n:2 rst_n:9 0.00327282
7 rst_n:2 side4:RESET_B 0.02
8 rst_n:3 rst_n:4 0.00302562
9 rst_n:3 side3:RESET_B 0.02
10 rst_n:4 side0:RESET_B 0.02
11 rst_n:4 rst_n:9 0.00210378
12 rst_n:5 rst_n:6 0.00210378
13 rst_n:6 side2:RESET_B 0.02
14 rst_n:6 rst_n:10 0.00327437
15 rst_n:7 rst_n:10 0.00240865
16 rst_n:7 capture:RESET_B 0.02
17 rst_n:8 rst_n:8 1e-06
18 rst_n:8 rst_n 0.02
19 rst_n:9 rst_n:7 0.0032136
20 rst_n:10 rst_n:8 0.0085351
*END

*D_NET s[0] 0.004393
*CONN
*I c1:A1 I *D sg13g2_a221oi_1
*I c3:A0 I *D sg13g2_mux2_2
*I c5:C1 I *D sg13g2_a221oi_1
*I c9:A1 I *D sg13g2_a221oi_1
*I side0:Q O *D sg13g2_dfrbp_1
*CAP
1 s[0]:0 0.00081088
2 s[0]:1 0.000989958
3 s[0]:2 0.000162087
4 s[0]:3 0.00104446
5 s[0]:4 0.000866421
6 s[0]:5 0.000519201
*RES
1 s[0]:0 s[0]:1 0.00903567
2 s[0]:0 c3:A0 0.02
3 s[0]:1 c5:C1 0.02
4 s[0]:1 s[0]:5 0.00200489
5 s[0]:2 s[0]:5 0.00179478
6 s[0]:2 c9:A1 0.02
7 s[0]:3 s[0]:4 0.0096341
8 s[0]:3 c1:A1 0.02
9 s[0]:4 side0:Q 0.02
10 s[0]:4 s[0]:4 1e-06
11 s[0]:5 s[0]:3 0.00199305
*END

*D_NET s[1] 0.00397938
*CONN
*I c1:B1 I *D sg13g2_a221oi_1
*I c3:A1 I *D sg13g2_mux2_2
*I c6:B I *D sg13g2_nor3_2
*I c9:B1 I *D sg13g2_a221oi_1
*I side1:Q O *D sg13g2_dfrbp_1
*CAP
1 s[1]:0 0.000260962
2 s[1]:1 0.000956888
3 s[1]:2 0.000160692
4 s[1]:3 0.000872108
5 s[1]:4 0.000695468
6 s[1]:5 0.00103326
*RES
1 s[1]:0 s[1]:1 0.00290408
2 s[1]:0 c3:A1 0.02
3 s[1]:1 c6:B 0.02
4 s[1]:1 s[1]:5 0.00776774
5 s[1]:2 s[1]:5 0.00177932
6 s[1]:2 c9:B1 0.02
7 s[1]:3 s[1]:4 0.00772294
8 s[1]:3 c1:B1 0.02
9 s[1]:4 side1:Q 0.02
10 s[1]:4 s[1]:4 1e-06
11 s[1]:5 s[1]:3 0.0019776
*END

*D_NET s[2] 0.00453202
*CONN
*I c1:B2 I *D sg13g2_a221oi_1
*I c4:B I *D sg13g2_xor2_1
*I c6:C I *D sg13g2_nor3_2
*I c9:B2 I *D sg13g2_a221oi_1
*I side2:Q O *D sg13g2_dfrbp_1
*CAP
1 s[2]:0 0.000496751
2 s[2]:1 0.00108918
3 s[2]:2 0.000160692
4 s[2]:3 0.00101614
5 s[2]:4 0.000839503
6 s[2]:5 0.000929758
*RES
1 s[2]:0 s[2]:1 0.00551823
2 s[2]:0 c4:B 0.02
3 s[2]:1 c6:C 0.02
4 s[2]:1 s[2]:5 0.006609
5 s[2]:2 s[2]:5 0.00177932
6 s[2]:2 c9:B2 0.02
7 s[2]:3 s[2]:4 0.00937867
8 s[2]:3 c1:B2 0.02
9 s[2]:4 side2:Q 0.02
10 s[2]:4 s[2]:4 1e-06
11 s[2]:5 s[2]:3 0.0019776
*END

*D_NET s[3] 0.00376722
*CONN
*I c1:C1 I *D sg13g2_a221oi_1
*I c5:A1 I *D sg13g2_a221oi_1
*I c7:A0 I *D sg13g2_mux2_2
*I c9:C1 I *D sg13g2_a221oi_1
*I side3:Q O *D sg13g2_dfrbp_1
*CAP
1 s[3]:0 0.00052969
2 s[3]:1 4.1859e-06
3 s[3]:2 0.000334541
4 s[3]:3 1.3953e-06
5 s[3]:4 0.0010138
6 s[3]:5 0.000694215
7 s[3]:6 0.00118939
*RES
1 s[3]:0 s[3]:5 0.00593022
2 s[3]:0 c7:A0 0.02
3 s[3]:1 s[3]:5 4.635e-05
4 s[3]:1 c9:C1 0.02
5 s[3]:2 s[3]:6 0.0019503
6 s[3]:2 c5:A1 0.02
7 s[3]:3 s[3]:6 1.545e-05
8 s[3]:3 c1:C1 0.02
9 s[3]:4 s[3]:4 1e-06
10 s[3]:4 side3:Q 0.02
11 s[3]:5 s[3]:2 0.00177572
12 s[3]:6 s[3]:4 0.0112636
*END

*D_NET s[4] 0.00266489
*CONN
*I c2:B I *D sg13g2_nor3_2
*I c5:B1 I *D sg13g2_a221oi_1
*I c7:A1 I *D sg13g2_mux2_2
*I side4:Q O *D sg13g2_dfrbp_1
*CAP
1 s[4]:0 0.000327249
2 s[4]:1 0.000655565
3 s[4]:2 0.00100519
4 s[4]:3 0.000676879
*RES
1 s[4]:0 s[4]:1 0.0036462
2 s[4]:0 c7:A1 0.02
3 s[4]:1 c2:B 0.02
4 s[4]:1 s[4]:2 0.00367555
5 s[4]:2 c5:B1 0.02
6 s[4]:2 s[4]:3 0.00755505
7 s[4]:3 side4:Q 0.02
8 s[4]:3 s[4]:3 1e-06
*END

*D_NET s[5] 0.00283101
*CONN
*I c2:C I *D sg13g2_nor3_2
*I c5:B2 I *D sg13g2_a221oi_1
*I c8:B I *D sg13g2_xor2_1
*I side5:Q O *D sg13g2_dfrbp_1
*CAP
1 s[5]:0 0.00014237
2 s[5]:1 0.00119069
3 s[5]:2 8.24458e-05
4 s[5]:3 0.00103302
5 s[5]:4 0.000382485
*RES
1 s[5]:0 s[5]:4 0.00159392
2 s[5]:0 c2:C 0.02
3 s[5]:1 s[5]:3 0.0114989
4 s[5]:1 c8:B 0.02
5 s[5]:3 side5:Q 0.02
6 s[5]:2 s[5]:4 0.00092288
7 s[5]:2 c5:B2 0.02
8 s[5]:3 s[5]:3 1e-06
9 s[5]:4 s[5]:1 0.00174585
*END

*D_NET side[0] 0.00343622
*CONN
*P side[0] I
*I side0:D I *D sg13g2_dfrbp_1
*CAP
1 side[0]:0 0.00171811
2 side[0]:1 0.00171811
*RES
1 side[0]:0 side[0]:1 0.0191647
2 side[0]:0 side0:D 0.02
3 side[0]:1 side[0] 0.02
4 side[0]:1 side[0]:1 1e-06
*END

*D_NET side[1] 0.00406484
*CONN
*P side[1] I
*I side1:D I *D sg13g2_dfrbp_1
*CAP
1 side[1]:0 0.00203242
2 side[1]:1 0.00203242
*RES
1 side[1]:0 side[1]:1 0.0226667
2 side[1]:0 side1:D 0.02
3 side[1]:1 side[1] 0.02
4 side[1]:1 side[1]:1 1e-06
*END

*D_NET side[2] 0.00219984
*CONN
*P side[2] I
*I side2:D I *D sg13g2_dfrbp_1
*CAP
1 side[2]:0 0.00109992
2 side[2]:1 0.00109992
*RES
1 side[2]:0 side[2]:1 0.0122843
2 side[2]:0 side2:D 0.02
3 side[2]:1 side[2] 0.02
4 side[2]:1 side[2]:1 1e-06
*END

*D_NET side[3] 0.00385423
*CONN
*P side[3] I
*I side3:D I *D sg13g2_dfrbp_1
*CAP
1 side[3]:0 0.00192711
2 side[3]:1 0.00192711
*RES
1 side[3]:0 side[3]:1 0.0214925
2 side[3]:0 side3:D 0.02
3 side[3]:1 side[3] 0.02
4 side[3]:1 side[3]:1 1e-06
*END

*D_NET side[4] 0.00307609
*CONN
*P side[4] I
*I side4:D I *D sg13g2_dfrbp_1
*CAP
1 side[4]:0 0.00153804
2 side[4]:1 0.00153804
*RES
1 side[4]:0 side[4]:1 0.0171871
2 side[4]:0 side4:D 0.02
3 side[4]:1 side[4] 0.02
4 side[4]:1 side[4]:1 1e-06
*END

*D_NET side[5] 0.00454708
*CONN
*P side[5] I
*I side5:D I *D sg13g2_dfrbp_1
*CAP
1 side[5]:0 0.00227354
2 side[5]:1 0.00227354
*RES
1 side[5]:0 side[5]:1 0.0253447
2 side[5]:0 side5:D 0.02
3 side[5]:1 side[5] 0.02
4 side[5]:1 side[5]:1 1e-06
*END

