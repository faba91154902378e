* dapath arc deck: {{CELL}} {{RELATED}} to {{OUTPUT}}, side state {{STATE}}
*
* Loads the typical section once. The session switches corners with
* alterparam, reset and option temp, then steps slews and loads with alter.
* To replay a session: ngspice arc.sp, then `source session.ctl`.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

VDD   VDD 0 {vdd}
VSS   VSS 0 0
VIN   {{RELATED}} 0 pwl(0 0 10p 0 41p {vdd} 1n {vdd} 1.031n 0)
{{SIDE_SOURCES}}
XDUT  {{PORTS}} {{CELL}}
CL    {{OUTPUT}} 0 10f

* temperature in force, printed on every result line
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

.end
