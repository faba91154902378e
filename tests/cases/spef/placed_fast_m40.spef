*SPEF "ieee 1481-1999"
*DESIGN "path_design"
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
din[0] I
din[1] I
din[2] I
din[3] I
din[4] I
din[5] I
din[6] I
din[7] I
rst_n I
w[0] O
w[1] O
w[2] O
w[3] O
x[0] O
x[1] O
x[2] O
x[3] O
x[4] O
x[5] O
x[6] O
x[7] O
y[0] O
y[1] O
y[2] O
y[3] O
z[0] O
z[1] O
z[2] O
z[3] O

*D_NET _000_ 0.000928249
*CONN
*I _074_:X O *D sg13g2_xor2_1
*I _075_:A1 I *D sg13g2_mux2_2
*I _113_:D I *D sg13g2_dfrbp_1
*CAP
1 _000_:0 0.000409798
2 _000_:1 0.000464125
3 _000_:2 5.43262e-05
*RES
1 _000_:0 _000_:1 0.00454694
2 _000_:0 _075_:A1 0.02
3 _000_:1 _074_:X 0.02
4 _000_:1 _000_:1 1e-06
5 _000_:2 _000_:1 0.00060667
6 _000_:2 _113_:D 0.02
*END

*D_NET _001_[0] 0.000871582
*CONN
*I _057_:Y O *D sg13g2_nand2_1
*I _109_:D I *D sg13g2_dfrbp_1
*CAP
1 _001_[0]:0 0.000435791
2 _001_[0]:1 0.000435791
*RES
1 _001_[0]:0 _001_[0]:1 0.00483533
2 _001_[0]:0 _109_:D 0.02
3 _001_[0]:1 _057_:Y 0.02
4 _001_[0]:1 _001_[0]:1 1e-06
*END

*D_NET _001_[1] 0.00129947
*CONN
*I _054_:Y O *D sg13g2_nand2_1
*I _110_:D I *D sg13g2_dfrbp_1
*CAP
1 _001_[1]:0 0.000649737
2 _001_[1]:1 0.000649737
*RES
1 _001_[1]:0 _001_[1]:1 0.00720434
2 _001_[1]:0 _110_:D 0.02
3 _001_[1]:1 _054_:Y 0.02
4 _001_[1]:1 _001_[1]:1 1e-06
*END

*D_NET _001_[2] 0.000539664
*CONN
*I _051_:Y O *D sg13g2_nand2_1
*I _111_:D I *D sg13g2_dfrbp_1
*CAP
1 _001_[2]:0 0.000269832
2 _001_[2]:1 0.000269832
*RES
1 _001_[2]:0 _001_[2]:0 1e-06
2 _001_[2]:0 _051_:Y 0.02
3 _001_[2]:1 _001_[2]:0 0.00299421
4 _001_[2]:1 _111_:D 0.02
*END

*D_NET _001_[3] 0.00081491
*CONN
*I _076_:Y O *D sg13g2_nand2_1
*I _112_:D I *D sg13g2_dfrbp_1
*CAP
1 _001_[3]:0 0.000407455
2 _001_[3]:1 0.000407455
*RES
1 _001_[3]:0 _001_[3]:0 1e-06
2 _001_[3]:0 _076_:Y 0.02
3 _001_[3]:1 _001_[3]:0 0.00451809
4 _001_[3]:1 _112_:D 0.02
*END

*D_NET _002_[0] 0.00081443
*CONN
*I _075_:X O *D sg13g2_mux2_2
*I _101_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[0]:0 0.000407215
2 _002_[0]:1 0.000407215
*RES
1 _002_[0]:0 _002_[0]:0 1e-06
2 _002_[0]:0 _075_:X 0.02
3 _002_[0]:1 _002_[0]:0 0.00454024
4 _002_[0]:1 _101_:D 0.02
*END

*D_NET _002_[1] 0.000141558
*CONN
*I _073_:X O *D sg13g2_mux2_2
*I _102_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[1]:0 7.07788e-05
2 _002_[1]:1 7.07788e-05
*RES
1 _002_[1]:0 _002_[1]:0 1e-06
2 _002_[1]:0 _073_:X 0.02
3 _002_[1]:1 _002_[1]:0 0.000790525
4 _002_[1]:1 _102_:D 0.02
*END

*D_NET _002_[2] 0.000416254
*CONN
*I _071_:X O *D sg13g2_mux2_2
*I _103_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[2]:0 0.000208127
2 _002_[2]:1 0.000208127
*RES
1 _002_[2]:0 _002_[2]:1 0.00231132
2 _002_[2]:0 _103_:D 0.02
3 _002_[2]:1 _071_:X 0.02
4 _002_[2]:1 _002_[2]:1 1e-06
*END

*D_NET _002_[3] 0.00055203
*CONN
*I _069_:X O *D sg13g2_mux2_2
*I _104_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[3]:0 0.000276015
2 _002_[3]:1 0.000276015
*RES
1 _002_[3]:0 _002_[3]:0 1e-06
2 _002_[3]:0 _069_:X 0.02
3 _002_[3]:1 _002_[3]:0 0.00306579
4 _002_[3]:1 _104_:D 0.02
*END

*D_NET _002_[4] 0.000141558
*CONN
*I _067_:X O *D sg13g2_mux2_2
*I _105_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[4]:0 7.07788e-05
2 _002_[4]:1 7.07788e-05
*RES
1 _002_[4]:0 _002_[4]:0 1e-06
2 _002_[4]:0 _067_:X 0.02
3 _002_[4]:1 _002_[4]:0 0.000790525
4 _002_[4]:1 _105_:D 0.02
*END

*D_NET _002_[5] 0.00046115
*CONN
*I _065_:X O *D sg13g2_mux2_2
*I _106_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[5]:0 0.000230575
2 _002_[5]:1 0.000230575
*RES
1 _002_[5]:0 _002_[5]:0 1e-06
2 _002_[5]:0 _065_:X 0.02
3 _002_[5]:1 _002_[5]:0 0.00256264
4 _002_[5]:1 _106_:D 0.02
*END

*D_NET _002_[6] 0.000141558
*CONN
*I _063_:X O *D sg13g2_mux2_2
*I _107_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[6]:0 7.07788e-05
2 _002_[6]:1 7.07788e-05
*RES
1 _002_[6]:0 _002_[6]:0 1e-06
2 _002_[6]:0 _063_:X 0.02
3 _002_[6]:1 _002_[6]:0 0.000790525
4 _002_[6]:1 _107_:D 0.02
*END

*D_NET _002_[7] 0.000860321
*CONN
*I _061_:X O *D sg13g2_mux2_2
*I _108_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[7]:0 0.000430161
2 _002_[7]:1 0.000430161
*RES
1 _002_[7]:0 _002_[7]:1 0.00479156
2 _002_[7]:0 _108_:D 0.02
3 _002_[7]:1 _061_:X 0.02
4 _002_[7]:1 _002_[7]:1 1e-06
*END

*D_NET _003_[0] 0.000308953
*CONN
*I _059_:Y O *D sg13g2_a221oi_1
*I _093_:D I *D sg13g2_dfrbp_1
*CAP
1 _003_[0]:0 0.000154477
2 _003_[0]:1 0.000154477
*RES
1 _003_[0]:0 _003_[0]:0 1e-06
2 _003_[0]:0 _059_:Y 0.02
3 _003_[0]:1 _003_[0]:0 0.00172937
4 _003_[0]:1 _093_:D 0.02
*END

*D_NET _003_[1] 0.000968025
*CONN
*I _056_:Y O *D sg13g2_a221oi_1
*I _094_:D I *D sg13g2_dfrbp_1
*CAP
1 _003_[1]:0 0.000484012
2 _003_[1]:1 0.000484012
*RES
1 _003_[1]:0 _003_[1]:0 1e-06
2 _003_[1]:0 _056_:Y 0.02
3 _003_[1]:1 _003_[1]:0 0.00537557
4 _003_[1]:1 _094_:D 0.02
*END

*D_NET _003_[2] 0.000573913
*CONN
*I _053_:Y O *D sg13g2_a221oi_1
*I _095_:D I *D sg13g2_dfrbp_1
*CAP
1 _003_[2]:0 0.000286957
2 _003_[2]:1 0.000286957
*RES
1 _003_[2]:0 _003_[2]:0 1e-06
2 _003_[2]:0 _053_:Y 0.02
3 _003_[2]:1 _003_[2]:0 0.00321257
4 _003_[2]:1 _095_:D 0.02
*END

*D_NET _003_[3] 0.00080193
*CONN
*I _050_:Y O *D sg13g2_a221oi_1
*I _096_:D I *D sg13g2_dfrbp_1
*CAP
1 _003_[3]:0 0.000400965
2 _003_[3]:1 0.000400965
*RES
1 _003_[3]:0 _003_[3]:0 1e-06
2 _003_[3]:0 _050_:Y 0.02
3 _003_[3]:1 _003_[3]:0 0.00447226
4 _003_[3]:1 _096_:D 0.02
*END

*D_NET _004_[0] 0.000199802
*CONN
*I _058_:Y O *D sg13g2_nor3_2
*I _097_:D I *D sg13g2_dfrbp_1
*CAP
1 _004_[0]:0 9.99012e-05
2 _004_[0]:1 9.99012e-05
*RES
1 _004_[0]:0 _004_[0]:0 1e-06
2 _004_[0]:0 _058_:Y 0.02
3 _004_[0]:1 _004_[0]:0 0.00111806
4 _004_[0]:1 _097_:D 0.02
*END

*D_NET _004_[1] 0.000614765
*CONN
*I _055_:Y O *D sg13g2_nor3_2
*I _098_:D I *D sg13g2_dfrbp_1
*CAP
1 _004_[1]:0 0.000307382
2 _004_[1]:1 0.000307382
*RES
1 _004_[1]:0 _004_[1]:0 1e-06
2 _004_[1]:0 _055_:Y 0.02
3 _004_[1]:1 _004_[1]:0 0.00341548
4 _004_[1]:1 _098_:D 0.02
*END

*D_NET _004_[2] 0.000879725
*CONN
*I _052_:Y O *D sg13g2_nor3_2
*I _099_:D I *D sg13g2_dfrbp_1
*CAP
1 _004_[2]:0 0.000439862
2 _004_[2]:1 0.000439862
*RES
1 _004_[2]:0 _004_[2]:0 1e-06
2 _004_[2]:0 _052_:Y 0.02
3 _004_[2]:1 _004_[2]:0 0.00489868
4 _004_[2]:1 _099_:D 0.02
*END

*D_NET _004_[3] 0.000835565
*CONN
*I _049_:Y O *D sg13g2_nor3_2
*I _100_:D I *D sg13g2_dfrbp_1
*CAP
1 _004_[3]:0 0.000417782
2 _004_[3]:1 0.000417782
*RES
1 _004_[3]:0 _004_[3]:0 1e-06
2 _004_[3]:0 _049_:Y 0.02
3 _004_[3]:1 _004_[3]:0 0.00465148
4 _004_[3]:1 _100_:D 0.02
*END

*D_NET _005_ 0.000731277
*CONN
*I _060_:X O *D sg13g2_xor2_1
*I _061_:A1 I *D sg13g2_mux2_2
*CAP
1 _005_:0 0.000365638
2 _005_:1 0.000365638
*RES
1 _005_:0 _005_:1 0.00405254
2 _005_:0 _061_:A1 0.02
3 _005_:1 _060_:X 0.02
4 _005_:1 _005_:1 1e-06
*END

*D_NET _006_ 0.000574509
*CONN
*I _062_:X O *D sg13g2_xor2_1
*I _063_:A1 I *D sg13g2_mux2_2
*CAP
1 _006_:0 0.000287254
2 _006_:1 0.000287254
*RES
1 _006_:0 _006_:1 0.00319815
2 _006_:0 _063_:A1 0.02
3 _006_:1 _062_:X 0.02
4 _006_:1 _006_:1 1e-06
*END

*D_NET _007_ 0.000784499
*CONN
*I _064_:X O *D sg13g2_xor2_1
*I _065_:A1 I *D sg13g2_mux2_2
*CAP
1 _007_:0 0.000392249
2 _007_:1 0.000392249
*RES
1 _007_:0 _007_:1 0.00436617
2 _007_:0 _065_:A1 0.02
3 _007_:1 _064_:X 0.02
4 _007_:1 _007_:1 1e-06
*END

*D_NET _008_ 0.00152283
*CONN
*I _066_:X O *D sg13g2_xor2_1
*I _067_:A1 I *D sg13g2_mux2_2
*CAP
1 _008_:0 0.000761414
2 _008_:1 0.000761414
*RES
1 _008_:0 _008_:1 0.00844034
2 _008_:0 _067_:A1 0.02
3 _008_:1 _066_:X 0.02
4 _008_:1 _008_:1 1e-06
*END

*D_NET _009_ 0.000895986
*CONN
*I _068_:X O *D sg13g2_xor2_1
*I _069_:A1 I *D sg13g2_mux2_2
*CAP
1 _009_:0 0.000447993
2 _009_:1 0.000447993
*RES
1 _009_:0 _009_:0 1e-06
2 _009_:0 _068_:X 0.02
3 _009_:1 _009_:0 0.00497027
4 _009_:1 _069_:A1 0.02
*END

*D_NET _010_ 0.000819597
*CONN
*I _070_:X O *D sg13g2_xor2_1
*I _071_:A1 I *D sg13g2_mux2_2
*CAP
1 _010_:0 0.000409798
2 _010_:1 0.000409798
*RES
1 _010_:0 _010_:1 0.00454694
2 _010_:0 _071_:A1 0.02
3 _010_:1 _070_:X 0.02
4 _010_:1 _010_:1 1e-06
*END

*D_NET _011_ 0.000530349
*CONN
*I _072_:X O *D sg13g2_xor2_1
*I _073_:A1 I *D sg13g2_mux2_2
*CAP
1 _011_:0 0.000265174
2 _011_:1 0.000265174
*RES
1 _011_:0 _011_:1 0.00295095
2 _011_:0 _073_:A1 0.02
3 _011_:1 _072_:X 0.02
4 _011_:1 _011_:1 1e-06
*END

*D_NET a[0] 0.00599024
*CONN
*I _058_:B I *D sg13g2_nor3_2
*I _059_:A1 I *D sg13g2_a221oi_1
*I _074_:A I *D sg13g2_xor2_1
*I _077_:Q O *D sg13g2_dfrbp_1
*I _085_:D I *D sg13g2_dfrbp_1
*CAP
1 a[0]:0 0.000558831
2 a[0]:1 0.00144263
3 a[0]:2 0.00153759
4 a[0]:3 1.49078e-05
5 a[0]:4 0.000686452
6 a[0]:5 0.00174984
*RES
1 a[0]:0 a[0]:1 0.00621451
2 a[0]:0 _074_:A 0.02
3 a[0]:1 _085_:D 0.02
4 a[0]:1 a[0]:5 0.0098947
5 a[0]:2 a[0]:4 0.00764157
6 a[0]:2 _058_:B 0.02
7 a[0]:4 _077_:Q 0.02
8 a[0]:3 a[0]:5 0.000165315
9 a[0]:3 _059_:A1 0.02
10 a[0]:4 a[0]:4 1e-06
11 a[0]:5 a[0]:2 0.0094245
*END

*D_NET a[1] 0.00544917
*CONN
*I _055_:B I *D sg13g2_nor3_2
*I _056_:A1 I *D sg13g2_a221oi_1
*I _072_:A I *D sg13g2_xor2_1
*I _078_:Q O *D sg13g2_dfrbp_1
*I _086_:D I *D sg13g2_dfrbp_1
*CAP
1 a[1]:0 0.00059119
2 a[1]:1 0.00164781
3 a[1]:2 4.651e-07
4 a[1]:3 1.76738e-06
5 a[1]:4 0.0007038
6 a[1]:5 0.00107631
7 a[1]:6 0.00142783
*RES
1 a[1]:0 a[1]:1 0.0065575
2 a[1]:0 _086_:D 0.02
3 a[1]:1 _072_:A 0.02
4 a[1]:1 a[1]:6 0.0118295
5 a[1]:2 a[1]:6 5.15e-06
6 a[1]:2 _055_:B 0.02
7 a[1]:3 a[1]:5 1.957e-05
8 a[1]:3 _056_:A1 0.02
9 a[1]:4 a[1]:4 1e-06
10 a[1]:4 _078_:Q 0.02
11 a[1]:5 a[1]:4 0.0078795
12 a[1]:6 a[1]:5 0.00410815
*END

*D_NET a[2] 0.00434952
*CONN
*I _052_:B I *D sg13g2_nor3_2
*I _053_:A1 I *D sg13g2_a221oi_1
*I _070_:A I *D sg13g2_xor2_1
*I _079_:Q O *D sg13g2_dfrbp_1
*I _087_:D I *D sg13g2_dfrbp_1
*CAP
1 a[2]:0 0.000844621
2 a[2]:1 4.0158e-05
3 a[2]:2 0.00100671
4 a[2]:3 3.16268e-06
5 a[2]:4 0.000614132
6 a[2]:5 0.000712845
7 a[2]:6 0.0011279
*RES
1 a[2]:0 a[2]:2 0.00941471
2 a[2]:0 _087_:D 0.02
3 a[2]:2 _079_:Q 0.02
4 a[2]:1 a[2]:5 0.000449595
5 a[2]:1 _070_:A 0.02
6 a[2]:2 a[2]:2 1e-06
7 a[2]:3 a[2]:6 3.502e-05
8 a[2]:3 _053_:A1 0.02
9 a[2]:4 a[2]:6 0.00683251
10 a[2]:4 _052_:B 0.02
11 a[2]:5 a[2]:2 0.00179478
12 a[2]:6 a[2]:5 0.0057165
*END

*D_NET a[3] 0.00264671
*CONN
*I _049_:B I *D sg13g2_nor3_2
*I _050_:A1 I *D sg13g2_a221oi_1
*I _068_:A I *D sg13g2_xor2_1
*I _080_:Q O *D sg13g2_dfrbp_1
*I _088_:D I *D sg13g2_dfrbp_1
*CAP
1 a[3]:0 0.000473263
2 a[3]:1 0.000356499
3 a[3]:2 2.60196e-05
4 a[3]:3 0.000338311
5 a[3]:4 0.00012926
6 a[3]:5 0.0010104
7 a[3]:6 0.000312948
*RES
1 a[3]:0 a[3]:5 0.00529729
2 a[3]:0 _088_:D 0.02
3 a[3]:1 a[3]:1 1e-06
4 a[3]:1 _080_:Q 0.02
5 a[3]:2 a[3]:6 0.000290975
6 a[3]:2 _050_:A1 0.02
7 a[3]:3 a[3]:5 0.0020224
8 a[3]:3 _068_:A 0.02
9 a[3]:4 a[3]:6 0.00144715
10 a[3]:4 _049_:B 0.02
11 a[3]:5 a[3]:1 0.00394747
12 a[3]:6 a[3]:3 0.00174585
*END

*D_NET a[4] 0.00266607
*CONN
*I _059_:B1 I *D sg13g2_a221oi_1
*I _066_:B I *D sg13g2_xor2_1
*I _081_:Q O *D sg13g2_dfrbp_1
*I _089_:D I *D sg13g2_dfrbp_1
*CAP
1 a[4]:0 1.8538e-05
2 a[4]:1 0.000361168
3 a[4]:2 0.000211964
4 a[4]:3 0.000953327
5 a[4]:4 0.00112107
*RES
1 a[4]:0 a[4]:4 0.000207545
2 a[4]:0 _089_:D 0.02
3 a[4]:1 a[4]:4 0.00165212
4 a[4]:1 _059_:B1 0.02
5 a[4]:2 a[4]:1 0.00234943
6 a[4]:2 _066_:B 0.02
7 a[4]:3 a[4]:3 1e-06
8 a[4]:3 _081_:Q 0.02
9 a[4]:4 a[4]:3 0.0106487
*END

*D_NET a[5] 0.00191609
*CONN
*I _056_:B1 I *D sg13g2_a221oi_1
*I _064_:B I *D sg13g2_xor2_1
*I _082_:Q O *D sg13g2_dfrbp_1
*I _090_:D I *D sg13g2_dfrbp_1
*CAP
1 a[5]:0 0.000190225
2 a[5]:1 0.000541097
3 a[5]:2 0.000226723
4 a[5]:3 0.000110205
5 a[5]:4 0.00084784
*RES
1 a[5]:0 a[5]:4 0.00211099
2 a[5]:0 _090_:D 0.02
3 a[5]:1 a[5]:4 0.00599151
4 a[5]:1 _064_:B 0.02
5 a[5]:2 a[5]:2 1e-06
6 a[5]:2 _082_:Q 0.02
7 a[5]:3 a[5]:2 0.00123342
8 a[5]:3 _056_:B1 0.02
9 a[5]:4 a[5]:2 0.0013045
*END

*D_NET a[6] 0.00170112
*CONN
*I _053_:B1 I *D sg13g2_a221oi_1
*I _062_:B I *D sg13g2_xor2_1
*I _083_:Q O *D sg13g2_dfrbp_1
*I _091_:D I *D sg13g2_dfrbp_1
*CAP
1 a[6]:0 0.000174263
2 a[6]:1 0.00069147
3 a[6]:2 0.000676295
4 a[6]:3 0.000159087
*RES
1 a[6]:0 a[6]:1 0.00193228
2 a[6]:0 _091_:D 0.02
3 a[6]:1 _083_:Q 0.02
4 a[6]:1 a[6]:1 1e-06
5 a[6]:2 a[6]:1 0.00574791
6 a[6]:2 _062_:B 0.02
7 a[6]:3 a[6]:2 0.00178087
8 a[6]:3 _053_:B1 0.02
*END

*D_NET a[7] 0.00182854
*CONN
*I _050_:B1 I *D sg13g2_a221oi_1
*I _060_:B I *D sg13g2_xor2_1
*I _084_:Q O *D sg13g2_dfrbp_1
*I _092_:D I *D sg13g2_dfrbp_1
*CAP
1 a[7]:0 0.000419336
2 a[7]:1 0.000331534
3 a[7]:2 0.000163399
4 a[7]:3 0.000132285
5 a[7]:4 0.000781984
*RES
1 a[7]:0 a[7]:4 0.00469474
2 a[7]:0 _092_:D 0.02
3 a[7]:1 a[7]:1 1e-06
4 a[7]:1 _084_:Q 0.02
5 a[7]:2 a[7]:4 0.00181126
6 a[7]:2 _060_:B 0.02
7 a[7]:3 a[7]:1 0.00148063
8 a[7]:3 _050_:B1 0.02
9 a[7]:4 a[7]:1 0.00220626
*END

*D_NET b[0] 0.00330478
*CONN
*I _059_:A2 I *D sg13g2_a221oi_1
*I _061_:A0 I *D sg13g2_mux2_2
*I _074_:B I *D sg13g2_xor2_1
*I _085_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[0]:0 0.000238629
2 b[0]:1 0.00132593
3 b[0]:2 3.99986e-06
4 b[0]:3 0.00032246
5 b[0]:4 0.00141376
*RES
1 b[0]:0 b[0]:1 0.0026713
2 b[0]:0 _061_:A0 0.02
3 b[0]:1 _074_:B 0.02
4 b[0]:1 b[0]:4 0.0121298
5 b[0]:2 b[0]:2 1e-06
6 b[0]:2 _085_:Q 0.02
7 b[0]:3 b[0]:4 0.00361015
8 b[0]:3 _059_:A2 0.02
9 b[0]:4 b[0]:2 4.429e-05
*END

*D_NET b[1] 0.0081346
*CONN
*I _056_:A2 I *D sg13g2_a221oi_1
*I _072_:B I *D sg13g2_xor2_1
*I _075_:A0 I *D sg13g2_mux2_2
*I _086_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[1]:0 0.00251846
2 b[1]:1 0.00329478
3 b[1]:2 0.000163018
4 b[1]:3 0.0006095
5 b[1]:4 0.00154884
*RES
1 b[1]:0 b[1]:1 0.0278939
2 b[1]:0 _075_:A0 0.02
3 b[1]:1 _072_:B 0.02
4 b[1]:1 b[1]:4 0.00864839
5 b[1]:2 b[1]:2 1e-06
6 b[1]:2 _086_:Q 0.02
7 b[1]:3 b[1]:4 0.00682375
8 b[1]:3 _056_:A2 0.02
9 b[1]:4 b[1]:2 0.00180508
*END

*D_NET b[2] 0.00303846
*CONN
*I _053_:A2 I *D sg13g2_a221oi_1
*I _070_:B I *D sg13g2_xor2_1
*I _073_:A0 I *D sg13g2_mux2_2
*I _087_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[2]:0 5.0278e-05
2 b[2]:1 0.00101308
3 b[2]:2 0.000499379
4 b[2]:3 0.00045587
5 b[2]:4 0.00101985
*RES
1 b[2]:0 b[2]:4 0.000562895
2 b[2]:0 _070_:B 0.02
3 b[2]:1 b[2]:1 1e-06
4 b[2]:1 _087_:Q 0.02
5 b[2]:2 b[2]:1 0.00554861
6 b[2]:2 _073_:A0 0.02
7 b[2]:3 b[2]:4 0.00510365
8 b[2]:3 _053_:A2 0.02
9 b[2]:4 b[2]:1 0.00568818
*END

*D_NET b[3] 0.00113819
*CONN
*I _050_:A2 I *D sg13g2_a221oi_1
*I _068_:B I *D sg13g2_xor2_1
*I _071_:A0 I *D sg13g2_mux2_2
*I _088_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[3]:0 0.000279715
2 b[3]:1 0.000342098
3 b[3]:2 0.000158134
4 b[3]:3 6.8862e-05
5 b[3]:4 0.00028938
*RES
1 b[3]:0 b[3]:1 0.00310803
2 b[3]:0 _071_:A0 0.02
3 b[3]:1 _088_:Q 0.02
4 b[3]:1 b[3]:1 1e-06
5 b[3]:2 b[3]:4 0.001751
6 b[3]:2 _050_:A2 0.02
7 b[3]:3 b[3]:4 0.000770955
8 b[3]:3 _068_:B 0.02
9 b[3]:4 b[3]:1 0.000697825
*END

*D_NET b[4] 0.00533734
*CONN
*I _058_:C I *D sg13g2_nor3_2
*I _059_:B2 I *D sg13g2_a221oi_1
*I _066_:A I *D sg13g2_xor2_1
*I _069_:A0 I *D sg13g2_mux2_2
*I _089_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[4]:0 0.00097704
2 b[4]:1 0.000219554
3 b[4]:2 0.000513129
4 b[4]:3 2.93013e-06
5 b[4]:4 0.000479688
6 b[4]:5 0.00146915
7 b[4]:6 0.00167585
*RES
1 b[4]:0 b[4]:6 0.0109386
2 b[4]:0 _069_:A0 0.02
3 b[4]:1 b[4]:2 0.00243441
4 b[4]:1 _066_:A 0.02
5 b[4]:2 _059_:B2 0.02
6 b[4]:2 b[4]:5 0.00326664
7 b[4]:3 b[4]:6 3.2445e-05
8 b[4]:3 _058_:C 0.02
9 b[4]:4 b[4]:4 1e-06
10 b[4]:4 _089_:Q 0.02
11 b[4]:5 b[4]:4 0.00537042
12 b[4]:6 b[4]:5 0.00770543
*END

*D_NET b[5] 0.00642523
*CONN
*I _055_:C I *D sg13g2_nor3_2
*I _056_:B2 I *D sg13g2_a221oi_1
*I _064_:A I *D sg13g2_xor2_1
*I _067_:A0 I *D sg13g2_mux2_2
*I _090_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[5]:0 0.00028359
2 b[5]:1 0.00010764
3 b[5]:2 0.00176054
4 b[5]:3 0.0006381
5 b[5]:4 0.000422743
6 b[5]:5 0.00233192
7 b[5]:6 0.000880696
*RES
1 b[5]:0 b[5]:5 0.00317497
2 b[5]:0 _064_:A 0.02
3 b[5]:1 b[5]:6 0.0012051
4 b[5]:1 _056_:B2 0.02
5 b[5]:2 b[5]:5 0.0194943
6 b[5]:2 _067_:A0 0.02
7 b[5]:3 b[5]:6 0.00387898
8 b[5]:3 _055_:C 0.02
9 b[5]:4 b[5]:4 1e-06
10 b[5]:4 _090_:Q 0.02
11 b[5]:5 b[5]:3 0.00319815
12 b[5]:6 b[5]:4 0.00471277
*END

*D_NET b[6] 0.00300984
*CONN
*I _052_:C I *D sg13g2_nor3_2
*I _053_:B2 I *D sg13g2_a221oi_1
*I _062_:A I *D sg13g2_xor2_1
*I _065_:A0 I *D sg13g2_mux2_2
*I _091_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[6]:0 0.00020355
2 b[6]:1 1.76738e-06
3 b[6]:2 0.000553771
4 b[6]:3 0.000116472
5 b[6]:4 0.000391219
6 b[6]:5 0.000908383
7 b[6]:6 0.000834676
*RES
1 b[6]:0 b[6]:6 0.00227888
2 b[6]:0 _062_:A 0.02
3 b[6]:1 b[6]:6 1.957e-05
4 b[6]:1 _053_:B2 0.02
5 b[6]:2 b[6]:2 1e-06
6 b[6]:2 _091_:Q 0.02
7 b[6]:3 b[6]:5 0.00130398
8 b[6]:3 _052_:C 0.02
9 b[6]:4 b[6]:2 0.00435639
10 b[6]:4 _065_:A0 0.02
11 b[6]:5 b[6]:2 0.00179992
12 b[6]:6 b[6]:5 0.00700297
*END

*D_NET b[7] 0.00346549
*CONN
*I _049_:C I *D sg13g2_nor3_2
*I _050_:B2 I *D sg13g2_a221oi_1
*I _060_:A I *D sg13g2_xor2_1
*I _063_:A0 I *D sg13g2_mux2_2
*I _092_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[7]:0 0.000400965
2 b[7]:1 7.9488e-05
3 b[7]:2 0.000588726
4 b[7]:3 0.000858435
5 b[7]:4 0.00011592
6 b[7]:5 0.00106453
7 b[7]:6 0.000357423
*RES
1 b[7]:0 b[7]:2 0.00446917
2 b[7]:0 _060_:A 0.02
3 b[7]:2 _092_:Q 0.02
4 b[7]:1 b[7]:6 0.00088992
5 b[7]:1 _050_:B2 0.02
6 b[7]:2 b[7]:2 1e-06
7 b[7]:3 b[7]:5 0.00950535
8 b[7]:3 _063_:A0 0.02
9 b[7]:4 b[7]:5 0.0012978
10 b[7]:4 _049_:C 0.02
11 b[7]:5 b[7]:6 0.0010094
12 b[7]:6 b[7]:2 0.00207906
*END

*D_NET din[0] 0.00311697
*CONN
*P din[0] I
*I _077_:D I *D sg13g2_dfrbp_1
*CAP
1 din[0]:0 0.00155848
2 din[0]:1 0.00155848
*RES
1 din[0]:0 din[0]:1 0.0174111
2 din[0]:0 _077_:D 0.02
3 din[0]:1 din[0] 0.02
4 din[0]:1 din[0]:1 1e-06
*END

*D_NET din[1] 0.00372855
*CONN
*P din[1] I
*I _078_:D I *D sg13g2_dfrbp_1
*CAP
1 din[1]:0 0.00186427
2 din[1]:1 0.00186427
*RES
1 din[1]:0 din[1]:1 0.0207483
2 din[1]:0 _078_:D 0.02
3 din[1]:1 din[1] 0.02
4 din[1]:1 din[1]:1 1e-06
*END

*D_NET din[2] 0.0062253
*CONN
*P din[2] I
*I _079_:D I *D sg13g2_dfrbp_1
*CAP
1 din[2]:0 0.00311265
2 din[2]:1 0.00311265
*RES
1 din[2]:0 din[2]:1 0.0348181
2 din[2]:0 _079_:D 0.02
3 din[2]:1 din[2] 0.02
4 din[2]:1 din[2]:1 1e-06
*END

*D_NET din[3] 0.00661922
*CONN
*P din[3] I
*I _080_:D I *D sg13g2_dfrbp_1
*CAP
1 din[3]:0 0.00330961
2 din[3]:1 0.00330961
*RES
1 din[3]:0 din[3]:1 0.0370017
2 din[3]:0 _080_:D 0.02
3 din[3]:1 din[3] 0.02
4 din[3]:1 din[3]:1 1e-06
*END

*D_NET din[4] 0.00376948
*CONN
*P din[4] I
*I _081_:D I *D sg13g2_dfrbp_1
*CAP
1 din[4]:0 0.00188474
2 din[4]:1 0.00188474
*RES
1 din[4]:0 din[4]:1 0.0209749
2 din[4]:0 _081_:D 0.02
3 din[4]:1 din[4] 0.02
4 din[4]:1 din[4]:1 1e-06
*END

*D_NET din[5] 0.00634427
*CONN
*P din[5] I
*I _082_:D I *D sg13g2_dfrbp_1
*CAP
1 din[5]:0 0.00317213
2 din[5]:1 0.00317213
*RES
1 din[5]:0 din[5]:1 0.0353331
2 din[5]:0 _082_:D 0.02
3 din[5]:1 din[5] 0.02
4 din[5]:1 din[5]:1 1e-06
*END

*D_NET din[6] 0.00595339
*CONN
*P din[6] I
*I _083_:D I *D sg13g2_dfrbp_1
*CAP
1 din[6]:0 0.00297669
2 din[6]:1 0.00297669
*RES
1 din[6]:0 din[6]:1 0.0332937
2 din[6]:0 _083_:D 0.02
3 din[6]:1 din[6] 0.02
4 din[6]:1 din[6]:1 1e-06
*END

*D_NET din[7] 0.00626946
*CONN
*P din[7] I
*I _084_:D I *D sg13g2_dfrbp_1
*CAP
1 din[7]:0 0.00313473
2 din[7]:1 0.00313473
*RES
1 din[7]:0 din[7]:1 0.0350653
2 din[7]:0 _084_:D 0.02
3 din[7]:1 din[7] 0.02
4 din[7]:1 din[7]:1 1e-06
*END

*D_NET rst_n 0.00273697
*CONN
*P rst_n I
*I _097_:RESET_B I *D sg13g2_dfrbp_1
*I _109_:RESET_B I *D sg13g2_dfrbp_1
*I max_cap5:A I *D sg13g2_buf_8
*I max_cap8:A I *D sg13g2_buf_8
*CAP
1 rst_n:0 0.000189993
2 rst_n:1 0.000416816
3 rst_n:2 0.000195109
4 rst_n:3 0.00075656
5 rst_n:4 0.00064616
6 rst_n:5 0.000532332
*RES
1 rst_n:0 rst_n:1 0.00210378
2 rst_n:0 _097_:RESET_B 0.02
3 rst_n:1 _109_:RESET_B 0.02
4 rst_n:1 rst_n:5 0.0025199
5 rst_n:2 rst_n:5 0.00216042
6 rst_n:2 max_cap8:A 0.02
7 rst_n:3 rst_n:4 0.007227
8 rst_n:3 max_cap5:A 0.02
9 rst_n:4 rst_n 0.02
10 rst_n:4 rst_n:4 1e-06
11 rst_n:5 rst_n:3 0.001236
*END

*D_NET sel 0.00316302
*CONN
*I _061_:S I *D sg13g2_mux2_2
*I _075_:S I *D sg13g2_mux2_2
*I _113_:Q O *D sg13g2_dfrbp_1
*I max_cap1:A I *D sg13g2_buf_8
*I max_cap2:A I *D sg13g2_buf_8
*CAP
1 sel:0 0.0002208
2 sel:1 0.000351616
3 sel:2 0.000157436
4 sel:3 4.32543e-06
5 sel:4 7.34722e-05
6 sel:5 0.000778496
7 sel:6 0.000931294
8 sel:7 0.000645576
*RES
1 sel:0 sel:5 0.002472
2 sel:0 _061_:S 0.02
3 sel:1 sel:5 0.0038934
4 sel:1 _075_:S 0.02
5 sel:2 sel:6 0.00174328
6 sel:2 max_cap1:A 0.02
7 sel:3 sel:3 1e-06
8 sel:3 _113_:Q 0.02
9 sel:4 sel:7 0.000822455
10 sel:4 max_cap2:A 0.02
11 sel:5 sel:6 0.0023072
12 sel:6 sel:7 0.00635664
13 sel:7 sel:3 4.7895e-05
*END

*D_NET w[0] 0.00088791
*CONN
*P w[0] O
*I _109_:Q O *D sg13g2_dfrbp_1
*CAP
1 w[0]:0 0.000443955
2 w[0]:1 0.000443955
*RES
1 w[0]:0 w[0]:0 1e-06
2 w[0]:0 _109_:Q 0.02
3 w[0]:1 w[0]:0 0.00494812
4 w[0]:1 w[0] 0.02
*END

*D_NET w[1] 0.000632012
*CONN
*P w[1] O
*I _110_:Q O *D sg13g2_dfrbp_1
*CAP
1 w[1]:0 0.000316006
2 w[1]:1 0.000316006
*RES
1 w[1]:0 w[1]:0 1e-06
2 w[1]:0 _110_:Q 0.02
3 w[1]:1 w[1]:0 0.00353135
4 w[1]:1 w[1] 0.02
*END

*D_NET w[2] 0.000809773
*CONN
*P w[2] O
*I _111_:Q O *D sg13g2_dfrbp_1
*CAP
1 w[2]:0 0.000404887
2 w[2]:1 0.000404887
*RES
1 w[2]:0 w[2]:0 1e-06
2 w[2]:0 _111_:Q 0.02
3 w[2]:1 w[2]:0 0.00451552
4 w[2]:1 w[2] 0.02
*END

*D_NET w[3] 0.00143487
*CONN
*P w[3] O
*I _112_:Q O *D sg13g2_dfrbp_1
*CAP
1 w[3]:0 0.000717434
2 w[3]:1 0.000717434
*RES
1 w[3]:0 w[3]:0 1e-06
2 w[3]:0 _112_:Q 0.02
3 w[3]:1 w[3]:0 0.00797632
4 w[3]:1 w[3] 0.02
*END

*D_NET x[0] 0.00501588
*CONN
*P x[0] O
*I _059_:C1 I *D sg13g2_a221oi_1
*I _101_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[0]:0 3.22e-07
2 x[0]:1 0.000163855
3 x[0]:2 0.00234376
4 x[0]:3 0.00250794
*RES
1 x[0]:0 x[0]:0 1e-06
2 x[0]:0 _101_:Q 0.02
3 x[0]:1 x[0]:3 0.00181435
4 x[0]:1 _059_:C1 0.02
5 x[0]:2 x[0]:3 0.0260847
6 x[0]:2 x[0] 0.02
7 x[0]:3 x[0]:0 3.605e-06
*END

*D_NET x[1] 0.00407607
*CONN
*P x[1] O
*I _056_:C1 I *D sg13g2_a221oi_1
*I _102_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[1]:0 0.000221122
2 x[1]:1 0.000187761
3 x[1]:2 0.00162915
4 x[1]:3 0.00203803
*RES
1 x[1]:0 x[1]:0 1e-06
2 x[1]:0 _102_:Q 0.02
3 x[1]:1 x[1]:3 0.00207906
4 x[1]:1 _056_:C1 0.02
5 x[1]:2 x[1]:3 0.0181692
6 x[1]:2 x[1] 0.02
7 x[1]:3 x[1]:0 0.00247561
*END

*D_NET x[2] 0.0048329
*CONN
*P x[2] O
*I _053_:C1 I *D sg13g2_a221oi_1
*I _103_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[2]:0 0.000430319
2 x[2]:1 0.00241645
3 x[2]:2 0.00198613
*RES
1 x[2]:0 x[2]:1 0.00479465
2 x[2]:0 _053_:C1 0.02
3 x[2]:1 _103_:Q 0.02
4 x[2]:1 x[2]:1 1e-06
5 x[2]:2 x[2]:1 0.0221898
6 x[2]:2 x[2] 0.02
*END

*D_NET x[3] 0.00638024
*CONN
*I _050_:C1 I *D sg13g2_a221oi_1
*P x[3] O
*I _104_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[3]:0 0.00110368
2 x[3]:1 3.16268e-06
3 x[3]:2 0.00208328
4 x[3]:3 0.00319012
*RES
1 x[3]:0 x[3]:3 0.0123564
2 x[3]:0 _050_:C1 0.02
3 x[3]:1 x[3]:1 1e-06
4 x[3]:1 _104_:Q 0.02
5 x[3]:2 x[3]:3 0.0232059
6 x[3]:2 x[3] 0.02
7 x[3]:3 x[3]:1 3.502e-05
*END

*D_NET x[4] 0.00311627
*CONN
*P x[4] O
*I _058_:A I *D sg13g2_nor3_2
*I _105_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[4]:0 0.000773306
2 x[4]:1 0.000347197
3 x[4]:2 0.00043763
4 x[4]:3 0.00155813
*RES
1 x[4]:0 x[4]:3 0.00865766
2 x[4]:0 _058_:A 0.02
3 x[4]:1 x[4]:1 1e-06
4 x[4]:1 _105_:Q 0.02
5 x[4]:2 x[4]:3 0.00487808
6 x[4]:2 x[4] 0.02
7 x[4]:3 x[4]:1 0.00384448
*END

*D_NET x[5] 0.00391903
*CONN
*P x[5] O
*I _055_:A I *D sg13g2_nor3_2
*I _106_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[5]:0 0.000464186
2 x[5]:1 0.000162552
3 x[5]:2 0.00133278
4 x[5]:3 0.00195951
*RES
1 x[5]:0 x[5]:3 0.00519687
2 x[5]:0 _055_:A 0.02
3 x[5]:1 x[5]:1 1e-06
4 x[5]:1 _106_:Q 0.02
5 x[5]:2 x[5]:3 0.0148279
6 x[5]:2 x[5] 0.02
7 x[5]:3 x[5]:1 0.00179992
*END

*D_NET x[6] 0.00437519
*CONN
*I _052_:A I *D sg13g2_nor3_2
*P x[6] O
*I _107_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[6]:0 0.000454529
2 x[6]:1 0.0021876
3 x[6]:2 0.00173307
*RES
1 x[6]:0 x[6]:1 0.00506554
2 x[6]:0 _052_:A 0.02
3 x[6]:1 _107_:Q 0.02
4 x[6]:1 x[6]:1 1e-06
5 x[6]:2 x[6]:1 0.019347
6 x[6]:2 x[6] 0.02
*END

*D_NET x[7] 0.00760384
*CONN
*I _049_:A I *D sg13g2_nor3_2
*P x[7] O
*I _108_:Q O *D sg13g2_dfrbp_1
*CAP
1 x[7]:0 0.000243386
2 x[7]:1 0.000892294
3 x[7]:2 0.00266624
4 x[7]:3 0.00380192
*RES
1 x[7]:0 x[7]:3 0.00272486
2 x[7]:0 _049_:A 0.02
3 x[7]:1 x[7]:1 1e-06
4 x[7]:1 _108_:Q 0.02
5 x[7]:2 x[7]:3 0.0297423
6 x[7]:2 x[7] 0.02
7 x[7]:3 x[7]:1 0.00988027
*END

*D_NET y[0] 0.00276319
*CONN
*P y[0] O
*I _093_:Q O *D sg13g2_dfrbp_1
*CAP
1 y[0]:0 0.0013816
2 y[0]:1 0.0013816
*RES
1 y[0]:0 y[0]:0 1e-06
2 y[0]:0 _093_:Q 0.02
3 y[0]:1 y[0]:0 0.0153305
4 y[0]:1 y[0] 0.02
*END

*D_NET y[1] 0.00196024
*CONN
*P y[1] O
*I _094_:Q O *D sg13g2_dfrbp_1
*CAP
1 y[1]:0 0.000980122
2 y[1]:1 0.000980122
*RES
1 y[1]:0 y[1]:0 1e-06
2 y[1]:0 _094_:Q 0.02
3 y[1]:1 y[1]:0 0.010885
4 y[1]:1 y[1] 0.02
*END

*D_NET y[2] 0.00331902
*CONN
*P y[2] O
*I _095_:Q O *D sg13g2_dfrbp_1
*CAP
1 y[2]:0 0.00165951
2 y[2]:1 0.00165951
*RES
1 y[2]:0 y[2]:0 1e-06
2 y[2]:0 _095_:Q 0.02
3 y[2]:1 y[2]:0 0.0184864
4 y[2]:1 y[2] 0.02
*END

*D_NET y[3] 0.0028852
*CONN
*P y[3] O
*I _096_:Q O *D sg13g2_dfrbp_1
*CAP
1 y[3]:0 0.0014426
2 y[3]:1 0.0014426
*RES
1 y[3]:0 y[3]:0 1e-06
2 y[3]:0 _096_:Q 0.02
3 y[3]:1 y[3]:0 0.0161334
4 y[3]:1 y[3] 0.02
*END

*D_NET z[0] 0.00298142
*CONN
*P z[0] O
*I _057_:B I *D sg13g2_nand2_1
*I _097_:Q O *D sg13g2_dfrbp_1
*CAP
1 z[0]:0 0.000549608
2 z[0]:1 0.000541376
3 z[0]:2 0.000399724
4 z[0]:3 0.00149071
*RES
1 z[0]:0 z[0]:3 0.00615322
2 z[0]:0 _057_:B 0.02
3 z[0]:1 z[0]:1 1e-06
4 z[0]:1 _097_:Q 0.02
5 z[0]:2 z[0]:3 0.00445835
6 z[0]:2 z[0] 0.02
7 z[0]:3 z[0]:1 0.0059946
*END

*D_NET z[1] 0.00261213
*CONN
*P z[1] O
*I _054_:B I *D sg13g2_nand2_1
*I _098_:Q O *D sg13g2_dfrbp_1
*CAP
1 z[1]:0 0.000549608
2 z[1]:1 0.000161855
3 z[1]:2 0.000594601
4 z[1]:3 0.00130606
*RES
1 z[1]:0 z[1]:3 0.00615322
2 z[1]:0 _054_:B 0.02
3 z[1]:1 z[1]:1 1e-06
4 z[1]:1 _098_:Q 0.02
5 z[1]:2 z[1]:3 0.00661621
6 z[1]:2 z[1] 0.02
7 z[1]:3 z[1]:1 0.0017922
*END

*D_NET z[2] 0.00260314
*CONN
*I _051_:B I *D sg13g2_nand2_1
*P z[2] O
*I _099_:Q O *D sg13g2_dfrbp_1
*CAP
1 z[2]:0 0.00032603
2 z[2]:1 0.00033743
3 z[2]:2 0.000638112
4 z[2]:3 0.00130157
*RES
1 z[2]:0 z[2]:3 0.00364774
2 z[2]:0 _051_:B 0.02
3 z[2]:1 z[2]:1 1e-06
4 z[2]:1 _099_:Q 0.02
5 z[2]:2 z[2]:3 0.00714408
6 z[2]:2 z[2] 0.02
7 z[2]:3 z[2]:1 0.00373633
*END

*D_NET z[3] 0.00267143
*CONN
*P z[3] O
*I _076_:B I *D sg13g2_nand2_1
*I _100_:Q O *D sg13g2_dfrbp_1
*CAP
1 z[3]:0 0.000293434
2 z[3]:1 9.74384e-05
3 z[3]:2 0.00094484
4 z[3]:3 0.00133571
*RES
1 z[3]:0 z[3]:0 1e-06
2 z[3]:0 _100_:Q 0.02
3 z[3]:1 z[3]:3 0.00107892
4 z[3]:1 _076_:B 0.02
5 z[3]:2 z[3]:3 0.0105781
6 z[3]:2 z[3] 0.02
7 z[3]:3 z[3]:0 0.00327385
*END

*D_NET net1 0.00669632
*CONN
*I _063_:S I *D sg13g2_mux2_2
*I _065_:S I *D sg13g2_mux2_2
*I _069_:S I *D sg13g2_mux2_2
*I _071_:S I *D sg13g2_mux2_2
*I _073_:S I *D sg13g2_mux2_2
*I max_cap1:X O *D sg13g2_buf_8
*CAP
1 net1:0 0.0002208
2 net1:1 0.00105485
3 net1:2 0.000158367
4 net1:3 0.00122967
5 net1:4 0.00055232
6 net1:5 0.00068448
7 net1:6 0.00140813
8 net1:7 0.00138771
*RES
1 net1:0 net1:6 0.002472
2 net1:0 _071_:S 0.02
3 net1:1 net1:6 0.00564698
4 net1:1 _063_:S 0.02
5 net1:2 net1:7 0.00175357
6 net1:2 _073_:S 0.02
7 net1:3 net1:4 0.00614086
8 net1:3 _069_:S 0.02
9 net1:4 max_cap1:X 0.02
10 net1:4 net1:4 1e-06
11 net1:5 net1:7 0.0076632
12 net1:5 _065_:S 0.02
13 net1:6 net1:3 0.00751643
14 net1:7 net1:1 0.00603322
*END

*D_NET net2 0.00449228
*CONN
*I _051_:A I *D sg13g2_nand2_1
*I _054_:A I *D sg13g2_nand2_1
*I _057_:A I *D sg13g2_nand2_1
*I _067_:S I *D sg13g2_mux2_2
*I _076_:A I *D sg13g2_nand2_1
*I max_cap2:X O *D sg13g2_buf_8
*CAP
1 net2:0 0.000200542
2 net2:1 0.000926334
3 net2:2 0.00120989
4 net2:3 0.00013248
5 net2:4 0.000640834
6 net2:5 0.000546493
7 net2:6 0.000835711
*RES
1 net2:0 net2:0 1e-06
2 net2:0 max_cap2:X 0.02
3 net2:1 net2:0 0.00222532
4 net2:1 _067_:S 0.02
5 net2:2 net2:1 0.00805872
6 net2:2 _076_:A 0.02
7 net2:3 net2:6 0.0014832
8 net2:3 _051_:A 0.02
9 net2:4 net2:2 0.0053766
10 net2:4 _057_:A 0.02
11 net2:5 net2:6 0.00605125
12 net2:5 _054_:A 0.02
13 net2:6 net2:4 0.00173555
*END

*D_NET net3 0.00623549
*CONN
*I _080_:RESET_B I *D sg13g2_dfrbp_1
*I _084_:RESET_B I *D sg13g2_dfrbp_1
*I _088_:RESET_B I *D sg13g2_dfrbp_1
*I _092_:RESET_B I *D sg13g2_dfrbp_1
*I _096_:RESET_B I *D sg13g2_dfrbp_1
*I _100_:RESET_B I *D sg13g2_dfrbp_1
*I _103_:RESET_B I *D sg13g2_dfrbp_1
*I max_cap3:X O *D sg13g2_buf_8
*CAP
1 net3:0 0.00013248
2 net3:1 0.000484096
3 net3:2 0.00119772
4 net3:3 0.000234153
5 net3:4 0.000351616
6 net3:5 0.00046368
7 net3:6 0.000351616
8 net3:7 0.000386484
9 net3:8 0.00121274
10 net3:9 0.000528256
11 net3:10 0.00089266
*RES
1 net3:0 net3:9 0.0014832
2 net3:0 _084_:RESET_B 0.02
3 net3:1 net3:2 0.0053766
4 net3:1 _080_:RESET_B 0.02
5 net3:2 _088_:RESET_B 0.02
6 net3:2 net3:8 0.00618
7 net3:3 net3:9 0.00259818
8 net3:3 _092_:RESET_B 0.02
9 net3:4 net3:8 0.0038934
10 net3:4 _103_:RESET_B 0.02
11 net3:5 net3:10 0.0017304
12 net3:5 _096_:RESET_B 0.02
13 net3:6 net3:10 0.0038934
14 net3:6 _100_:RESET_B 0.02
15 net3:7 net3:7 1e-06
16 net3:7 max_cap3:X 0.02
17 net3:8 net3:5 0.0034608
18 net3:9 net3:2 0.00178963
19 net3:10 net3:7 0.00430385
*END

*D_NET net4 0.00559498
*CONN
*I _081_:RESET_B I *D sg13g2_dfrbp_1
*I _085_:RESET_B I *D sg13g2_dfrbp_1
*I _089_:RESET_B I *D sg13g2_dfrbp_1
*I _093_:RESET_B I *D sg13g2_dfrbp_1
*I _101_:RESET_B I *D sg13g2_dfrbp_1
*I _105_:RESET_B I *D sg13g2_dfrbp_1
*I _108_:RESET_B I *D sg13g2_dfrbp_1
*I _113_:RESET_B I *D sg13g2_dfrbp_1
*I wire4:X O *D sg13g2_buf_8
*CAP
1 net4:0 0.00046368
2 net4:1 0.000189993
3 net4:2 0.000161622
4 net4:3 0.00083904
5 net4:4 0.000409116
6 net4:5 0.00081696
7 net4:6 0.000161622
8 net4:7 0.000351616
9 net4:8 0.000570738
10 net4:9 0.000697833
11 net4:10 0.000404502
12 net4:11 0.000528256
*RES
1 net4:0 net4:9 0.0051912
2 net4:0 _108_:RESET_B 0.02
3 net4:1 net4:9 0.00210378
4 net4:1 _113_:RESET_B 0.02
5 net4:2 net4:10 0.00178963
6 net4:2 _085_:RESET_B 0.02
7 net4:3 net4:5 0.0071688
8 net4:3 _101_:RESET_B 0.02
9 net4:5 _089_:RESET_B 0.02
10 net4:4 net4:4 1e-06
11 net4:4 wire4:X 0.02
12 net4:5 net4:11 0.0019776
13 net4:6 net4:11 0.00178963
14 net4:6 _093_:RESET_B 0.02
15 net4:7 net4:8 0.00178963
16 net4:7 _081_:RESET_B 0.02
17 net4:8 _105_:RESET_B 0.02
18 net4:8 net4:4 0.00455723
19 net4:9 net4:10 0.0004944
20 net4:10 net4:3 0.0022248
21 net4:11 net4:7 0.00210378
*END

*D_NET net5 0.00478218
*CONN
*I _077_:RESET_B I *D sg13g2_dfrbp_1
*I _104_:RESET_B I *D sg13g2_dfrbp_1
*I _112_:RESET_B I *D sg13g2_dfrbp_1
*I max_cap3:A I *D sg13g2_buf_8
*I wire4:A I *D sg13g2_buf_8
*I max_cap5:X O *D sg13g2_buf_8
*CAP
1 net5:0 0.0002073
2 net5:1 0.000192551
3 net5:2 0.00046368
4 net5:3 0.000865
5 net5:4 0.00035432
6 net5:5 0.000662559
7 net5:6 0.000817854
8 net5:7 0.00121892
*RES
1 net5:0 net5:6 0.00230102
2 net5:0 _104_:RESET_B 0.02
3 net5:1 net5:6 0.0021321
4 net5:1 max_cap3:A 0.02
5 net5:2 net5:7 0.000511395
6 net5:2 _077_:RESET_B 0.02
7 net5:3 net5:7 0.0056547
8 net5:3 wire4:A 0.02
9 net5:4 net5:3 0.00396653
10 net5:4 _112_:RESET_B 0.02
11 net5:5 net5:5 1e-06
12 net5:5 max_cap5:X 0.02
13 net5:6 net5:2 0.0046798
14 net5:7 net5:5 0.00741754
*END

*D_NET net6 0.00612828
*CONN
*I _078_:RESET_B I *D sg13g2_dfrbp_1
*I _082_:RESET_B I *D sg13g2_dfrbp_1
*I _086_:RESET_B I *D sg13g2_dfrbp_1
*I _090_:RESET_B I *D sg13g2_dfrbp_1
*I _094_:RESET_B I *D sg13g2_dfrbp_1
*I _098_:RESET_B I *D sg13g2_dfrbp_1
*I _102_:RESET_B I *D sg13g2_dfrbp_1
*I _106_:RESET_B I *D sg13g2_dfrbp_1
*I wire6:X O *D sg13g2_buf_8
*CAP
1 net6:0 0.000426582
2 net6:1 0.000808233
3 net6:2 0.00017664
4 net6:3 0.000351616
5 net6:4 0.00039744
6 net6:5 0.000552013
7 net6:6 0.000351616
8 net6:7 0.000189993
9 net6:8 0.00036202
10 net6:9 0.000793216
11 net6:10 0.000660736
12 net6:11 0.00105818
*RES
1 net6:0 net6:9 0.00475603
2 net6:0 _086_:RESET_B 0.02
3 net6:1 net6:11 0.0069216
4 net6:1 _102_:RESET_B 0.02
5 net6:2 net6:9 0.0019776
6 net6:2 _082_:RESET_B 0.02
7 net6:3 net6:11 0.0038934
8 net6:3 _090_:RESET_B 0.02
9 net6:4 net6:10 0.0034608
10 net6:4 _106_:RESET_B 0.02
11 net6:5 net6:8 0.00403297
12 net6:5 _098_:RESET_B 0.02
13 net6:8 wire6:X 0.02
14 net6:6 net6:5 0.00210378
15 net6:6 _094_:RESET_B 0.02
16 net6:7 net6:10 0.00210378
17 net6:7 _078_:RESET_B 0.02
18 net6:8 net6:8 1e-06
19 net6:9 net6:1 0.00210378
20 net6:10 net6:6 0.00178963
21 net6:11 net6:4 0.0009888
*END

*D_NET net7 0.0065465
*CONN
*I _079_:RESET_B I *D sg13g2_dfrbp_1
*I _083_:RESET_B I *D sg13g2_dfrbp_1
*I _087_:RESET_B I *D sg13g2_dfrbp_1
*I _091_:RESET_B I *D sg13g2_dfrbp_1
*I _095_:RESET_B I *D sg13g2_dfrbp_1
*I _099_:RESET_B I *D sg13g2_dfrbp_1
*I _107_:RESET_B I *D sg13g2_dfrbp_1
*I max_cap7:X O *D sg13g2_buf_8
*CAP
1 net7:0 0.000344553
2 net7:1 6.624e-05
3 net7:2 0.000506176
4 net7:3 0.00119066
5 net7:4 0.000991936
6 net7:5 0.000161622
7 net7:6 0.000973197
8 net7:7 0.000708237
9 net7:8 0.000801942
10 net7:9 0.000801942
*RES
1 net7:0 net7:2 0.00383418
2 net7:0 _079_:RESET_B 0.02
3 net7:2 _083_:RESET_B 0.02
4 net7:1 net7:9 0.0007416
5 net7:1 _087_:RESET_B 0.02
6 net7:2 net7:9 0.00178963
7 net7:3 net7:4 0.0068598
8 net7:3 _091_:RESET_B 0.02
9 net7:4 _107_:RESET_B 0.02
10 net7:4 net7:8 0.0042024
11 net7:5 net7:8 0.00178963
12 net7:5 _095_:RESET_B 0.02
13 net7:6 net7:7 0.00792894
14 net7:6 _099_:RESET_B 0.02
15 net7:7 max_cap7:X 0.02
16 net7:7 net7:7 1e-06
17 net7:8 net7:6 0.0029664
18 net7:9 net7:3 0.0064272
*END

*D_NET net8 0.00245732
*CONN
*I _110_:RESET_B I *D sg13g2_dfrbp_1
*I _111_:RESET_B I *D sg13g2_dfrbp_1
*I wire6:A I *D sg13g2_buf_8
*I max_cap7:A I *D sg13g2_buf_8
*I max_cap8:X O *D sg13g2_buf_8
*CAP
1 net8:0 0.000388437
2 net8:1 0.000189993
3 net8:2 0.000325795
4 net8:3 0.000163576
5 net8:4 1.794e-06
6 net8:5 0.000711077
7 net8:6 0.000676647
*RES
1 net8:0 net8:5 0.00222171
2 net8:0 _110_:RESET_B 0.02
3 net8:1 net8:0 0.00210378
4 net8:1 _111_:RESET_B 0.02
5 net8:2 net8:6 0.00362354
6 net8:2 wire6:A 0.02
7 net8:3 net8:3 1e-06
8 net8:3 max_cap8:X 0.02
9 net8:4 net8:6 2.0085e-05
10 net8:4 max_cap7:A 0.02
11 net8:5 net8:3 0.00181126
12 net8:6 net8:5 0.00386508
*END

