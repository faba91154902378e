module path_design (clk,
    rst_n,
    din,
    w,
    x,
    y,
    z);
 input clk;
 input rst_n;
 input [7:0] din;
 output [3:0] w;
 output [7:0] x;
 output [3:0] y;
 output [3:0] z;

 wire _000_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire sel;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire [3:0] _001_;
 wire [7:0] _002_;
 wire [3:0] _003_;
 wire [3:0] _004_;
 wire [7:0] a;
 wire [7:0] b;

 sg13g2_nor3_2 _049_ (.A(x[7]),
    .B(a[3]),
    .C(b[7]),
    .Y(_004_[3]));
 sg13g2_a221oi_1 _050_ (.B2(b[7]),
    .C1(x[3]),
    .B1(a[7]),
    .A1(a[3]),
    .Y(_003_[3]),
    .A2(b[3]));
 sg13g2_nand2_1 _051_ (.Y(_001_[2]),
    .A(net2),
    .B(z[2]));
 sg13g2_nor3_2 _052_ (.A(x[6]),
    .B(a[2]),
    .C(b[6]),
    .Y(_004_[2]));
 sg13g2_a221oi_1 _053_ (.B2(b[6]),
    .C1(x[2]),
    .B1(a[6]),
    .A1(a[2]),
    .Y(_003_[2]),
    .A2(b[2]));
 sg13g2_nand2_1 _054_ (.Y(_001_[1]),
    .A(net2),
    .B(z[1]));
 sg13g2_nor3_2 _055_ (.A(x[5]),
    .B(a[1]),
    .C(b[5]),
    .Y(_004_[1]));
 sg13g2_a221oi_1 _056_ (.B2(b[5]),
    .C1(x[1]),
    .B1(a[5]),
    .A1(a[1]),
    .Y(_003_[1]),
    .A2(b[1]));
 sg13g2_nand2_1 _057_ (.Y(_001_[0]),
    .A(net2),
    .B(z[0]));
 sg13g2_nor3_2 _058_ (.A(x[4]),
    .B(a[0]),
    .C(b[4]),
    .Y(_004_[0]));
 sg13g2_a221oi_1 _059_ (.B2(b[4]),
    .C1(x[0]),
    .B1(a[4]),
    .A1(a[0]),
    .Y(_003_[0]),
    .A2(b[0]));
 sg13g2_xor2_1 _060_ (.B(a[7]),
    .A(b[7]),
    .X(_005_));
 sg13g2_mux2_2 _061_ (.A0(b[0]),
    .A1(_005_),
    .S(sel),
    .X(_002_[7]));
 sg13g2_xor2_1 _062_ (.B(a[6]),
    .A(b[6]),
    .X(_006_));
 sg13g2_mux2_2 _063_ (.A0(b[7]),
    .A1(_006_),
    .S(net1),
    .X(_002_[6]));
 sg13g2_xor2_1 _064_ (.B(a[5]),
    .A(b[5]),
    .X(_007_));
 sg13g2_mux2_2 _065_ (.A0(b[6]),
    .A1(_007_),
    .S(net1),
    .X(_002_[5]));
 sg13g2_xor2_1 _066_ (.B(a[4]),
    .A(b[4]),
    .X(_008_));
 sg13g2_mux2_2 _067_ (.A0(b[5]),
    .A1(_008_),
    .S(net2),
    .X(_002_[4]));
 sg13g2_xor2_1 _068_ (.B(b[3]),
    .A(a[3]),
    .X(_009_));
 sg13g2_mux2_2 _069_ (.A0(b[4]),
    .A1(_009_),
    .S(net1),
    .X(_002_[3]));
 sg13g2_xor2_1 _070_ (.B(b[2]),
    .A(a[2]),
    .X(_010_));
 sg13g2_mux2_2 _071_ (.A0(b[3]),
    .A1(_010_),
    .S(net1),
    .X(_002_[2]));
 sg13g2_xor2_1 _072_ (.B(b[1]),
    .A(a[1]),
    .X(_011_));
 sg13g2_mux2_2 _073_ (.A0(b[2]),
    .A1(_011_),
    .S(net1),
    .X(_002_[1]));
 sg13g2_xor2_1 _074_ (.B(b[0]),
    .A(a[0]),
    .X(_000_));
 sg13g2_mux2_2 _075_ (.A0(b[1]),
    .A1(_000_),
    .S(sel),
    .X(_002_[0]));
 sg13g2_nand2_1 _076_ (.Y(_001_[3]),
    .A(net2),
    .B(z[3]));
 sg13g2_dfrbp_1 _077_ (.RESET_B(net7),
    .D(din[0]),
    .Q(a[0]),
    .Q_N(_021_),
    .CLK(clk));
 sg13g2_dfrbp_1 _078_ (.RESET_B(net5),
    .D(din[1]),
    .Q(a[1]),
    .Q_N(_020_),
    .CLK(clk));
 sg13g2_dfrbp_1 _079_ (.RESET_B(net6),
    .D(din[2]),
    .Q(a[2]),
    .Q_N(_019_),
    .CLK(clk));
 sg13g2_dfrbp_1 _080_ (.RESET_B(net3),
    .D(din[3]),
    .Q(a[3]),
    .Q_N(_018_),
    .CLK(clk));
 sg13g2_dfrbp_1 _081_ (.RESET_B(net4),
    .D(din[4]),
    .Q(a[4]),
    .Q_N(_017_),
    .CLK(clk));
 sg13g2_dfrbp_1 _082_ (.RESET_B(net5),
    .D(din[5]),
    .Q(a[5]),
    .Q_N(_016_),
    .CLK(clk));
 sg13g2_dfrbp_1 _083_ (.RESET_B(net6),
    .D(din[6]),
    .Q(a[6]),
    .Q_N(_015_),
    .CLK(clk));
 sg13g2_dfrbp_1 _084_ (.RESET_B(net3),
    .D(din[7]),
    .Q(a[7]),
    .Q_N(_024_),
    .CLK(clk));
 sg13g2_dfrbp_1 _085_ (.RESET_B(net4),
    .D(a[0]),
    .Q(b[0]),
    .Q_N(_014_),
    .CLK(clk));
 sg13g2_dfrbp_1 _086_ (.RESET_B(net5),
    .D(a[1]),
    .Q(b[1]),
    .Q_N(_013_),
    .CLK(clk));
 sg13g2_dfrbp_1 _087_ (.RESET_B(net6),
    .D(a[2]),
    .Q(b[2]),
    .Q_N(_047_),
    .CLK(clk));
 sg13g2_dfrbp_1 _088_ (.RESET_B(net3),
    .D(a[3]),
    .Q(b[3]),
    .Q_N(_046_),
    .CLK(clk));
 sg13g2_dfrbp_1 _089_ (.RESET_B(net4),
    .D(a[4]),
    .Q(b[4]),
    .Q_N(_045_),
    .CLK(clk));
 sg13g2_dfrbp_1 _090_ (.RESET_B(net5),
    .D(a[5]),
    .Q(b[5]),
    .Q_N(_044_),
    .CLK(clk));
 sg13g2_dfrbp_1 _091_ (.RESET_B(net6),
    .D(a[6]),
    .Q(b[6]),
    .Q_N(_043_),
    .CLK(clk));
 sg13g2_dfrbp_1 _092_ (.RESET_B(net3),
    .D(a[7]),
    .Q(b[7]),
    .Q_N(_048_),
    .CLK(clk));
 sg13g2_dfrbp_1 _093_ (.RESET_B(net4),
    .D(_003_[0]),
    .Q(y[0]),
    .Q_N(_042_),
    .CLK(clk));
 sg13g2_dfrbp_1 _094_ (.RESET_B(net5),
    .D(_003_[1]),
    .Q(y[1]),
    .Q_N(_041_),
    .CLK(clk));
 sg13g2_dfrbp_1 _095_ (.RESET_B(net6),
    .D(_003_[2]),
    .Q(y[2]),
    .Q_N(_040_),
    .CLK(clk));
 sg13g2_dfrbp_1 _096_ (.RESET_B(net3),
    .D(_003_[3]),
    .Q(y[3]),
    .Q_N(_023_),
    .CLK(clk));
 sg13g2_dfrbp_1 _097_ (.RESET_B(net7),
    .D(_004_[0]),
    .Q(z[0]),
    .Q_N(_039_),
    .CLK(clk));
 sg13g2_dfrbp_1 _098_ (.RESET_B(net5),
    .D(_004_[1]),
    .Q(z[1]),
    .Q_N(_038_),
    .CLK(clk));
 sg13g2_dfrbp_1 _099_ (.RESET_B(net6),
    .D(_004_[2]),
    .Q(z[2]),
    .Q_N(_037_),
    .CLK(clk));
 sg13g2_dfrbp_1 _100_ (.RESET_B(net3),
    .D(_004_[3]),
    .Q(z[3]),
    .Q_N(_012_),
    .CLK(clk));
 sg13g2_dfrbp_1 _101_ (.RESET_B(net4),
    .D(_002_[0]),
    .Q(x[0]),
    .Q_N(_036_),
    .CLK(clk));
 sg13g2_dfrbp_1 _102_ (.RESET_B(net5),
    .D(_002_[1]),
    .Q(x[1]),
    .Q_N(_035_),
    .CLK(clk));
 sg13g2_dfrbp_1 _103_ (.RESET_B(net3),
    .D(_002_[2]),
    .Q(x[2]),
    .Q_N(_034_),
    .CLK(clk));
 sg13g2_dfrbp_1 _104_ (.RESET_B(net3),
    .D(_002_[3]),
    .Q(x[3]),
    .Q_N(_033_),
    .CLK(clk));
 sg13g2_dfrbp_1 _105_ (.RESET_B(net4),
    .D(_002_[4]),
    .Q(x[4]),
    .Q_N(_032_),
    .CLK(clk));
 sg13g2_dfrbp_1 _106_ (.RESET_B(net5),
    .D(_002_[5]),
    .Q(x[5]),
    .Q_N(_031_),
    .CLK(clk));
 sg13g2_dfrbp_1 _107_ (.RESET_B(net6),
    .D(_002_[6]),
    .Q(x[6]),
    .Q_N(_030_),
    .CLK(clk));
 sg13g2_dfrbp_1 _108_ (.RESET_B(net4),
    .D(_002_[7]),
    .Q(x[7]),
    .Q_N(_022_),
    .CLK(clk));
 sg13g2_dfrbp_1 _109_ (.RESET_B(net7),
    .D(_001_[0]),
    .Q(w[0]),
    .Q_N(_029_),
    .CLK(clk));
 sg13g2_dfrbp_1 _110_ (.RESET_B(net8),
    .D(_001_[1]),
    .Q(w[1]),
    .Q_N(_028_),
    .CLK(clk));
 sg13g2_dfrbp_1 _111_ (.RESET_B(net8),
    .D(_001_[2]),
    .Q(w[2]),
    .Q_N(_027_),
    .CLK(clk));
 sg13g2_dfrbp_1 _112_ (.RESET_B(net7),
    .D(_001_[3]),
    .Q(w[3]),
    .Q_N(_025_),
    .CLK(clk));
 sg13g2_dfrbp_1 _113_ (.RESET_B(net4),
    .D(_000_),
    .Q(sel),
    .Q_N(_026_),
    .CLK(clk));
 sg13g2_buf_8 max_cap1 (.A(sel),
    .X(net1));
 sg13g2_buf_8 max_cap2 (.A(sel),
    .X(net2));
 sg13g2_buf_8 max_cap3 (.A(net7),
    .X(net3));
 sg13g2_buf_8 max_cap4 (.A(net7),
    .X(net4));
 sg13g2_buf_8 max_cap5 (.A(net8),
    .X(net5));
 sg13g2_buf_8 max_cap6 (.A(net8),
    .X(net6));
 sg13g2_buf_8 max_cap7 (.A(net8),
    .X(net7));
 sg13g2_buf_8 wire8 (.A(rst_n),
    .X(net8));
endmodule
