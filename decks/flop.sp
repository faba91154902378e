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

* Internal nodes of a held state: nodesets, set with alterparam before the
* operating point that measures its leakage, and clamps that alter closes
* for the operating point of a transient and opens after it.
{{NODESETS}}
VHOLD      hold 0 pwl(0 0 1 0)
.model held_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
{{CLAMPS}}

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* replay with `source session.ctl` after loading this deck
.end
