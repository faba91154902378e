*ng_script
* made-up session for the flop_cost tests
.control
set num_threads=1
alterparam vdd=1.2
reset
option temp=25
alter @V_CLK[pwl] = [ 0 0 1.0e-09 0 1.031e-09 1.2 ]
alter CL_Q = 1.0e-15
tran 4.000000000e-12 2.000000000e-09 0 4.000000000e-12
meas tran m0 find v(VDD) at=5.000000000e-10
meas tran m1 find v(Q) at=5.000000000e-10
meas tran m2 find v(Q) at=1.900000000e-09
echo @@C setup/1 $&m0
destroy all
alter @V_CLK[pwl] = [ 0 0 1.0e-09 0 1.031e-09 1.2 ]
alter CL_Q = 1.0e-15
tran 5.000000000e-12 3.000000000e-09 0 5.000000000e-12
meas tran m0 find v(VDD) at=1.000000000e-09
meas tran m1 find v(Q) at=2.900000000e-09
meas tran m2 find v(Q) at=1.000000000e-09
echo @@C setup/2 $&m0
destroy all
alter @V_CLK[pwl] = [ 0 0 1.0e-09 0 1.031e-09 1.2 ]
alter CL_Q = 1.0e-15
tran 8.000000000e-12 4.000000000e-09 0 8.000000000e-12
meas tran m0 find v(VDD) at=1.200000000e-09
meas tran m1 find v(Q) at=1.200000000e-09
meas tran m2 find v(Q) at=3.900000000e-09
echo @@C setup/3 $&m0
destroy all
.endc
