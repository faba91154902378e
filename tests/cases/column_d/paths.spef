*SPEF "ieee 1481-1999"
*DESIGN "path_design"
*DATE ""
*VENDOR "dapath"
*PROGRAM "dapath net model"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET sel 3.16301563
*CONN
*I _061_:S I *D sg13g2_mux2_2
*I _075_:S I *D sg13g2_mux2_2
*I _113_:Q O *D sg13g2_dfrbp_1
*I max_cap1:A I *D sg13g2_buf_8
*I max_cap2:A I *D sg13g2_buf_8
*CAP
1 sel:0 0.00432579949
2 sel:1 0.361686958
3 sel:2 0.0734721914
4 sel:3 0.567777934
5 sel:4 0.647404924
6 sel:5 0.157435982
7 sel:6 0.778495909
8 sel:7 0.220799974
9 sel:8 0.351615959
*RES
1 _113_:Q sel:0 20
2 sel:0 sel:1 0.047895
3 sel:1 sel:2 0.822455
4 sel:1 sel:3 3.17832
5 sel:3 sel:4 3.17832
6 sel:2 max_cap2:A 20
7 sel:4 sel:5 1.74328
8 sel:4 sel:6 2.3072
9 sel:5 max_cap1:A 20
10 sel:6 sel:7 2.472
11 sel:6 sel:8 3.8934
12 sel:7 _061_:S 20
13 sel:8 _075_:S 20
*END

*D_NET net1 6.696327
*CONN
*I _063_:S I *D sg13g2_mux2_2
*I _065_:S I *D sg13g2_mux2_2
*I _069_:S I *D sg13g2_mux2_2
*I _071_:S I *D sg13g2_mux2_2
*I _073_:S I *D sg13g2_mux2_2
*I max_cap1:X O *D sg13g2_buf_8
*CAP
1 net1:0 0.276163211
2 net1:1 0.552326423
3 net1:2 0.614834357
4 net1:3 0.677342292
5 net1:4 0.814464149
6 net1:5 0.220799769
7 net1:6 0.509986467
8 net1:7 0.527424449
9 net1:8 0.54486243
10 net1:9 0.773037692
11 net1:10 0.158366834
12 net1:11 0.684479284
13 net1:12 0.342239642
*RES
1 max_cap1:X net1:0 20
2 net1:0 net1:1 3.07043
3 net1:1 net1:2 3.07043
4 net1:2 _069_:S 20
5 net1:2 net1:3 3.758215
6 net1:3 net1:4 3.758215
7 net1:4 net1:5 2.472
8 net1:4 net1:6 2.82349
9 net1:6 net1:7 2.82349
10 net1:5 _071_:S 20
11 net1:7 _063_:S 20
12 net1:7 net1:8 3.01661
13 net1:8 net1:9 3.01661
14 net1:9 net1:10 1.75357
15 net1:9 net1:11 3.8316
16 net1:11 net1:12 3.8316
17 net1:10 _073_:S 20
18 net1:12 _065_:S 20
*END

*D_NET _002_[5] 0.46115
*CONN
*I _065_:X O *D sg13g2_mux2_2
*I _106_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[5]:0 0.230575
2 _002_[5]:1 0.230575
*RES
1 _065_:X _002_[5]:0 20
2 _002_[5]:0 _002_[5]:1 2.56264
3 _002_[5]:1 _106_:D 20
*END

*D_NET _002_[3] 0.55203
*CONN
*I _069_:X O *D sg13g2_mux2_2
*I _104_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[3]:0 0.276015
2 _002_[3]:1 0.276015
*RES
1 _069_:X _002_[3]:0 20
2 _002_[3]:0 _002_[3]:1 3.06579
3 _002_[3]:1 _104_:D 20
*END

*D_NET b[5] 6.425229
*CONN
*I _055_:C I *D sg13g2_nor3_2
*I _056_:B2 I *D sg13g2_a221oi_1
*I _064_:A I *D sg13g2_xor2_1
*I _067_:A0 I *D sg13g2_mux2_2
*I _090_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[5]:0 0.422745803
2 b[5]:1 0.880695589
3 b[5]:2 0.10763995
4 b[5]:3 0.638099702
5 b[5]:4 1.01151453
6 b[5]:5 0.283589868
7 b[5]:6 0.880269589
8 b[5]:7 0.880269589
9 b[5]:8 0.880269589
10 b[5]:9 0.440134794
*RES
1 _090_:Q b[5]:0 20
2 b[5]:0 b[5]:1 4.71277
3 b[5]:1 b[5]:2 1.2051
4 b[5]:1 b[5]:3 3.87898
5 b[5]:2 _056_:B2 20
6 b[5]:3 _055_:C 20
7 b[5]:3 b[5]:4 3.19815
8 b[5]:4 b[5]:5 3.17497
9 b[5]:4 b[5]:6 4.873575
10 b[5]:6 b[5]:7 4.873575
11 b[5]:7 b[5]:8 4.873575
12 b[5]:8 b[5]:9 4.873575
13 b[5]:5 _064_:A 20
14 b[5]:9 _067_:A0 20
*END

*D_NET _007_ 0.784498
*CONN
*I _064_:X O *D sg13g2_xor2_1
*I _065_:A1 I *D sg13g2_mux2_2
*CAP
1 _007_:0 0.392249
2 _007_:1 0.392249
*RES
1 _064_:X _007_:0 20
2 _007_:0 _007_:1 4.36617
3 _007_:1 _065_:A1 20
*END

*D_NET b[4] 5.33734113
*CONN
*I _058_:C I *D sg13g2_nor3_2
*I _059_:B2 I *D sg13g2_a221oi_1
*I _066_:A I *D sg13g2_xor2_1
*I _069_:A0 I *D sg13g2_mux2_2
*I _089_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[4]:0 0.239847245
2 b[4]:1 0.479694489
3 b[4]:2 0.881361323
4 b[4]:3 0.513128315
5 b[4]:4 0.69587894
6 b[4]:5 0.676549161
7 b[4]:6 0.219553707
8 b[4]:7 0.65135913
9 b[4]:8 0.65135913
10 b[4]:9 0.325679565
11 b[4]:10 0.00293012609
*RES
1 _089_:Q b[4]:0 20
2 b[4]:0 b[4]:1 2.68521
3 b[4]:1 b[4]:2 2.68521
4 b[4]:2 b[4]:3 3.26664
5 b[4]:2 b[4]:4 3.852715
6 b[4]:4 b[4]:5 3.852715
7 b[4]:3 b[4]:6 2.43441
8 b[4]:3 _059_:B2 20
9 b[4]:6 _066_:A 20
10 b[4]:5 b[4]:7 3.6462
11 b[4]:7 b[4]:8 3.6462
12 b[4]:8 b[4]:9 3.6462
13 b[4]:5 b[4]:10 0.032445
14 b[4]:9 _069_:A0 20
15 b[4]:10 _058_:C 20
*END

*D_NET _008_ 1.522828
*CONN
*I _066_:X O *D sg13g2_xor2_1
*I _067_:A1 I *D sg13g2_mux2_2
*CAP
1 _008_:0 0.380707
2 _008_:1 0.761414
3 _008_:2 0.380707
*RES
1 _066_:X _008_:0 20
2 _008_:0 _008_:1 4.22017
3 _008_:1 _008_:2 4.22017
4 _008_:2 _067_:A1 20
*END

*D_NET _002_[4] 0.1415576
*CONN
*I _067_:X O *D sg13g2_mux2_2
*I _105_:D I *D sg13g2_dfrbp_1
*CAP
1 _002_[4]:0 0.0707788
2 _002_[4]:1 0.0707788
*RES
1 _067_:X _002_[4]:0 20
2 _002_[4]:0 _002_[4]:1 0.790525
3 _002_[4]:1 _105_:D 20
*END

*D_NET net2 4.227325
*CONN
*I _051_:A I *D sg13g2_nand2_1
*I _054_:A I *D sg13g2_nand2_1
*I _057_:A I *D sg13g2_nand2_1
*I _067_:S I *D sg13g2_mux2_2
*I _076_:A I *D sg13g2_nand2_1
*I max_cap2:X O *D sg13g2_buf_8
*CAP
1 net2:0 0.200539142
2 net2:1 0.519276869
3 net2:2 0.637475452
4 net2:3 0.407054789
5 net2:4 0.550336391
6 net2:5 0.824675085
7 net2:6 0.725311515
8 net2:7 0.362655757
*RES
1 max_cap2:X net2:0 20
2 net2:0 net2:1 2.22532
3 net2:1 _067_:S 20
4 net2:1 net2:2 3.53496
5 net2:2 net2:3 3.53496
6 net2:3 _076_:A 20
7 net2:3 net2:4 0.9888
8 net2:4 _057_:A 20
9 net2:4 net2:5 5.1294
10 net2:5 _051_:A 20
11 net2:5 net2:6 4.017
12 net2:6 net2:7 4.017
13 net2:7 _054_:A 20
*END

*D_NET _001_[1] 1.299474
*CONN
*I _054_:Y O *D sg13g2_nand2_1
*I _110_:D I *D sg13g2_dfrbp_1
*CAP
1 _001_[1]:0 0.3248685
2 _001_[1]:1 0.649737
3 _001_[1]:2 0.3248685
*RES
1 _054_:Y _001_[1]:0 20
2 _001_[1]:0 _001_[1]:1 3.60217
3 _001_[1]:1 _001_[1]:2 3.60217
4 _001_[1]:2 _110_:D 20
*END

*D_NET _001_[3] 0.99155
*CONN
*I _076_:Y O *D sg13g2_nand2_1
*I _112_:D I *D sg13g2_dfrbp_1
*CAP
1 _001_[3]:0 0.2478875
2 _001_[3]:1 0.495775
3 _001_[3]:2 0.2478875
*RES
1 _076_:Y _001_[3]:0 20
2 _001_[3]:0 _001_[3]:1 2.75345
3 _001_[3]:1 _001_[3]:2 2.75345
4 _001_[3]:2 _112_:D 20
*END

*D_NET _003_[1] 0.968024
*CONN
*I _056_:Y O *D sg13g2_a221oi_1
*I _094_:D I *D sg13g2_dfrbp_1
*CAP
1 _003_[1]:0 0.242006
2 _003_[1]:1 0.484012
3 _003_[1]:2 0.242006
*RES
1 _056_:Y _003_[1]:0 20
2 _003_[1]:0 _003_[1]:1 2.687785
3 _003_[1]:1 _003_[1]:2 2.687785
4 _003_[1]:2 _094_:D 20
*END

*D_NET b[1] 8.134598
*CONN
*I _056_:A2 I *D sg13g2_a221oi_1
*I _072_:B I *D sg13g2_xor2_1
*I _075_:A0 I *D sg13g2_mux2_2
*I _086_:Q O *D sg13g2_dfrbp_1
*CAP
1 b[1]:0 0.16301996
2 b[1]:1 0.85592979
3 b[1]:2 0.776319809
4 b[1]:3 0.807903135
5 b[1]:4 0.60949985
6 b[1]:5 0.304749925
7 b[1]:6 0.83948646
8 b[1]:7 0.83948646
9 b[1]:8 0.83948646
10 b[1]:9 0.83948646
11 b[1]:10 0.83948646
12 b[1]:11 0.41974323
*RES
1 _086_:Q b[1]:0 20
2 b[1]:0 b[1]:1 1.80508
3 b[1]:1 b[1]:2 4.324195
4 b[1]:2 b[1]:3 4.324195
5 b[1]:1 b[1]:4 3.411875
6 b[1]:4 b[1]:5 3.411875
7 b[1]:3 b[1]:6 4.64898333
8 b[1]:6 b[1]:7 4.64898333
9 b[1]:7 b[1]:8 4.64898333
10 b[1]:8 b[1]:9 4.64898333
11 b[1]:9 b[1]:10 4.64898333
12 b[1]:10 b[1]:11 4.64898333
13 b[1]:3 _072_:B 20
14 b[1]:11 _075_:A0 20
15 b[1]:5 _056_:A2 20
*END

*D_NET a[1] 5.44917248
*CONN
*I _055_:B I *D sg13g2_nor3_2
*I _056_:A1 I *D sg13g2_a221oi_1
*I _072_:A I *D sg13g2_xor2_1
*I _078_:Q O *D sg13g2_dfrbp_1
*I _086_:D I *D sg13g2_dfrbp_1
*CAP
1 a[1]:0 0.351899007
2 a[1]:1 0.703798014
3 a[1]:2 0.724411443
4 a[1]:3 0.00176738074
5 a[1]:4 0.723416969
6 a[1]:5 0.704413628
7 a[1]:6 0.704413628
8 a[1]:7 0.647801938
9 a[1]:8 0.000465100195
10 a[1]:9 0.591190247
11 a[1]:10 0.295595124
*RES
1 _078_:Q a[1]:0 20
2 a[1]:0 a[1]:1 3.93975
3 a[1]:1 a[1]:2 3.93975
4 a[1]:2 a[1]:3 0.01957
5 a[1]:2 a[1]:4 4.10815
6 a[1]:3 _056_:A1 20
7 a[1]:4 a[1]:5 3.94316667
8 a[1]:5 a[1]:6 3.94316667
9 a[1]:6 a[1]:7 3.94316667
10 a[1]:4 a[1]:8 0.00515
11 a[1]:7 a[1]:9 3.27875
12 a[1]:9 a[1]:10 3.27875
13 a[1]:7 _072_:A 20
14 a[1]:10 _086_:D 20
15 a[1]:8 _055_:B 20
*END

*D_NET _004_[1] 0.614764
*CONN
*I _055_:Y O *D sg13g2_nor3_2
*I _098_:D I *D sg13g2_dfrbp_1
*CAP
1 _004_[1]:0 0.307382
2 _004_[1]:1 0.307382
*RES
1 _055_:Y _004_[1]:0 20
2 _004_[1]:0 _004_[1]:1 3.41548
3 _004_[1]:1 _098_:D 20
*END

*D_NET a[0] 5.9902508
*CONN
*I _058_:B I *D sg13g2_nor3_2
*I _059_:A1 I *D sg13g2_a221oi_1
*I _074_:A I *D sg13g2_xor2_1
*I _077_:Q O *D sg13g2_dfrbp_1
*I _085_:D I *D sg13g2_dfrbp_1
*CAP
1 a[0]:0 0.343228125
2 a[0]:1 0.68645625
3 a[0]:2 0.768794384
4 a[0]:3 0.851132518
5 a[0]:4 0.882373193
6 a[0]:5 0.883798292
7 a[0]:6 0.721314422
8 a[0]:7 0.0149077881
9 a[0]:8 0.558830552
10 a[0]:9 0.279415276
*RES
1 _077_:Q a[0]:0 20
2 a[0]:0 a[0]:1 3.820785
3 a[0]:1 a[0]:2 3.820785
4 a[0]:2 _058_:B 20
5 a[0]:2 a[0]:3 4.71225
6 a[0]:3 a[0]:4 4.71225
7 a[0]:4 a[0]:5 4.94735
8 a[0]:5 a[0]:6 4.94735
9 a[0]:4 a[0]:7 0.165315
10 a[0]:6 a[0]:8 3.107255
11 a[0]:8 a[0]:9 3.107255
12 a[0]:6 _085_:D 20
13 a[0]:9 _074_:A 20
14 a[0]:7 _059_:A1 20
*END

*D_NET _004_[0] 0.1998024
*CONN
*I _058_:Y O *D sg13g2_nor3_2
*I _097_:D I *D sg13g2_dfrbp_1
*CAP
1 _004_[0]:0 0.0999012
2 _004_[0]:1 0.0999012
*RES
1 _058_:Y _004_[0]:0 20
2 _004_[0]:0 _004_[0]:1 1.11806
3 _004_[0]:1 _097_:D 20
*END
