* dapath path deck: {{PATH}}
* ---------------------------------------------------------------------------
* path.sp  one register-to-register path with its placed nets
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* supplies
VDD   VDD 0 {vdd}

* launching flop inputs; every run sets the pwl with alter
V_CLK     launch_clk   0 pwl(0 0 1n 0)
V_D       launch_d     0 pwl(0 0 1n 0)
V_RESET_B launch_clear 0 pwl(0 0 1n 0)

* path cells, side inputs tied to the rails
{{CELLS}}

* fanout off the path, other inputs held quiet
{{QUIET}}

* placed nets as pi chains
{{NETS}}

* history run's last state, the launching run's .ic once hold=1
{{HELD}}

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
