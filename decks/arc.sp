* dapath arc deck: {{CELL}} {{RELATED}} to {{OUTPUT}}, side state {{STATE}}
* ---------------------------------------------------------------------------
* arc.sp  one cell arc under a switching session
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* supplies
VDD   VDD 0 {vdd}

* The pwl and CL values are placeholders. Every point sets its own with
* alter.
VIN   {{RELATED}} 0 pwl(0 0 10p 0 41p {vdd} 1n {vdd} 1.031n 0)
{{SIDE_SOURCES}}
XDUT  {{PORTS}} {{CELL}}
CL    {{OUTPUT}} 0 10f

* VDD's charge, taken by the transient's own integration rule. A trapezoid
* over the saved i(VDD) points moved the energies of sg13g2_mux2_2 S at
* 0.42 pF by 6% between 20 and 35 ps steps, and CQ does not.
BQ    0 qsup I = -i(VDD)
CQ    qsup 0 {{CHARGE_FARADS}}
RQ    qsup 0 {{CHARGE_OHMS}}

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
