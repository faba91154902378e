* dapath chain deck: {{CHAIN}}
* ---------------------------------------------------------------------------
* chain.sp  one calibration chain simulated whole
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* supplies
VDD   VDD 0 {vdd}

* The pwl is a placeholder. Every run sets it, and the net capacitors, with
* alter after the corner switch.
VIN   src 0 pwl(0 0 10p 0 41p {vdd} 1n {vdd} 1.031n 0)

* driver, not judged
{{DRIVER}}

* judged stages
{{STAGES}}

* net capacitance
{{NETS}}

* fanout and the closing load
{{LOADS}}

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
