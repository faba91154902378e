* dapath leakage deck: {{CELL}}
*
* Every input is a DC source. The session sets each state with alter and
* runs an operating point. To replay a session: ngspice leakage.sp, then
* `source session.ctl`.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

VDD   VDD 0 {vdd}
VSS   VSS 0 0
{{INPUT_SOURCES}}
XDUT  {{PORTS}} {{CELL}}

BTEMP tk 0 V=temper
RTEMP tk 0 1meg

.end
