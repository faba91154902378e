// ---------------------------------------------------------------------------
// chain.v  nine-cell register-to-register chain for the launch gap
// ---------------------------------------------------------------------------
module chain (clk, rst_n, din, side, q);
    input        clk;
    input        rst_n;
    input        din;
    input  [5:0] side;
    output       q;

    wire       launch_q;
    wire [5:0] s;
    wire [9:1] n;

    // registers
    sg13g2_dfrbp_1 launch (.CLK(clk), .D(din), .RESET_B(rst_n), .Q(launch_q), .Q_N());
    sg13g2_dfrbp_1 side0 (.CLK(clk), .D(side[0]), .RESET_B(rst_n), .Q(s[0]), .Q_N());
    sg13g2_dfrbp_1 side1 (.CLK(clk), .D(side[1]), .RESET_B(rst_n), .Q(s[1]), .Q_N());
    sg13g2_dfrbp_1 side2 (.CLK(clk), .D(side[2]), .RESET_B(rst_n), .Q(s[2]), .Q_N());
    sg13g2_dfrbp_1 side3 (.CLK(clk), .D(side[3]), .RESET_B(rst_n), .Q(s[3]), .Q_N());
    sg13g2_dfrbp_1 side4 (.CLK(clk), .D(side[4]), .RESET_B(rst_n), .Q(s[4]), .Q_N());
    sg13g2_dfrbp_1 side5 (.CLK(clk), .D(side[5]), .RESET_B(rst_n), .Q(s[5]), .Q_N());
    sg13g2_dfrbp_1 capture (.CLK(clk), .D(n[9]), .RESET_B(rst_n), .Q(q), .Q_N());

    // chain from launch_q to capture
    sg13g2_a221oi_1 c1 (.Y(n[1]), .A1(s[0]), .A2(launch_q), .B1(s[1]), .B2(s[2]), .C1(s[3]));
    sg13g2_nor3_2   c2 (.Y(n[2]), .A(n[1]), .B(s[4]), .C(s[5]));
    sg13g2_mux2_2   c3 (.X(n[3]), .A0(s[0]), .A1(s[1]), .S(n[2]));
    sg13g2_xor2_1   c4 (.X(n[4]), .A(n[3]), .B(s[2]));
    sg13g2_a221oi_1 c5 (.Y(n[5]), .A1(s[3]), .A2(n[4]), .B1(s[4]), .B2(s[5]), .C1(s[0]));
    sg13g2_nor3_2   c6 (.Y(n[6]), .A(n[5]), .B(s[1]), .C(s[2]));
    sg13g2_mux2_2   c7 (.X(n[7]), .A0(s[3]), .A1(s[4]), .S(n[6]));
    sg13g2_xor2_1   c8 (.X(n[8]), .A(n[7]), .B(s[5]));
    sg13g2_a221oi_1 c9 (.Y(n[9]), .A1(s[0]), .A2(n[8]), .B1(s[1]), .B2(s[2]), .C1(s[3]));
endmodule
