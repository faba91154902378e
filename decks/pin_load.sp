* dapath pin load deck: {{CELL}} {{PIN}} behind {{DRIVER}}, side state {{STATE}}
* ---------------------------------------------------------------------------
* pin_load.sp  one driver into a real pin, its twin into a capacitor
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* supplies
VDD   VDD 0 {vdd}

* The pwl and CL values are placeholders. Every run sets its own with
* alter.
VIN   src 0 pwl(0 0 10p 0 171p {vdd} 1n {vdd} 1.161n 0)

* driver into the real pin, whose outputs are left open
{{PIN_DRIVER}}
{{LOAD}}

* twin driver into the capacitor
{{CAPACITOR_DRIVER}}
CL    cap 0 1f

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
