* dapath leakage deck: {{CELL}}
* ---------------------------------------------------------------------------
* leakage.sp  static supply current of one cell
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* supplies
VDD   VDD 0 {vdd}

* inputs, set per state with alter
{{INPUT_SOURCES}}
XDUT  {{PORTS}} {{CELL}}

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
