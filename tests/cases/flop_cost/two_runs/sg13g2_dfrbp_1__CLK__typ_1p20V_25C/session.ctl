*ng_script
* made-up session for the flop_cost tests
.control
set num_threads=1
alterparam vdd=1.2
reset
option temp=25
alter @V_CLK[pwl] = [ 0 0 1.0e-09 0 1.031e-09 1.2 ]
alter CL_Q = 1.0e-15
tran 2.000000000e-12 1.000000000e-08 0 2.000000000e-12
meas tran m0 find v(VDD) at=4.000000000e-09
meas tran m1 integ i(VDD) from=4.000000000e-09 to=6.000000000e-09
meas tran m2 avg i(VDD) from=3.900000000e-09 to=4.000000000e-09
meas tran m3 integ i(VDD) from=7.000000000e-09 to=1.000000000e-08
meas tran m4 avg i(VDD) from=6.900000000e-09 to=7.000000000e-09
echo @@F clk/1 $&m0
destroy all
alter @V_CLK[pwl] = [ 0 0 1.0e-09 0 1.031e-09 1.2 ]
alter CL_Q = 1.0e-15
tran 1.000000000e-12 5.000000000e-09 0 1.000000000e-12
meas tran m0 find v(VDD) at=2.000000000e-09
meas tran m1 integ i(VDD) from=3.050000000e-09 to=4.000000000e-09
meas tran m2 avg i(VDD) from=2.950000000e-09 to=3.050000000e-09
meas tran m3 integ i(VDD) from=2.000000000e-09 to=3.000000000e-09
meas tran m4 avg i(VDD) from=1.900000000e-09 to=2.000000000e-09
echo @@F clk/2 $&m0
destroy all
.endc
