*ng_script
* made-up session for the flop_cost tests: a held state reached, then one edge from it
.control
set num_threads=1
alterparam vdd=1.2
reset
option temp=25
alter @V_CLK[pwl] = [ 0 0 1.0e-09 0 1.031e-09 1.2 ]
alter @VHOLD[pwl] = [ 0 0 1 0 ]
alter CL_Q = 1.0e-15
tran 1.000000000e-12 2.000000000e-09 0 1.000000000e-12
meas tran m0 find v(VDD) at=1.999500000e-09
echo @@H typ_1p20V_25C/held/CLK=0.D=1.RESET_B=1.Q=0 $&m0
destroy all
alter VIC_0 dc = 1.2
alter @VHOLD[pwl] = [ 0 1 1e-12 1 2e-12 0 ]
alter @V_CLK[pwl] = [ 0 0 1.1e-10 0 1.41e-10 1.2 ]
alter CL_Q = 1.0e-15
tran 2.000000000e-12 1.100000000e-09 0 2.000000000e-12
meas tran m0 find v(VDD) at=1.100000000e-10
meas tran m1 integ i(VDD) from=1.100000000e-10 to=1.100000000e-09
meas tran m2 avg i(VDD) from=1.000000000e-11 to=1.100000000e-10
echo @@F clk/0 $&m0
destroy all
.endc
