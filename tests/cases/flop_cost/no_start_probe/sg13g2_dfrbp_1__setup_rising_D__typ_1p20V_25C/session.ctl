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
echo @@C setup/1 $&m0
destroy all
.endc
