* dapath flop deck: {{CELL}}
* ---------------------------------------------------------------------------
* flop.sp  a flip-flop driven through timed input sequences
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2

* supplies
VDD   VDD 0 {vdd}

* The pwl and load values are placeholders. Every transient sets its own
* with alter.
{{INPUT_SOURCES}}
XDUT  {{PORTS}} {{CELL}}
{{LOADS}}

* Internal nodes of a held state, set with alterparam before the operating
* point that a transient starts from or that measures its leakage.
{{NODESETS}}

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
