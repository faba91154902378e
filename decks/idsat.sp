* dapath idsat deck: sg13_lv_nmos and sg13_lv_pmos saturation current
* ---------------------------------------------------------------------------
* idsat.sp  saturation current of both low-voltage devices
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib {{SECTION}}

.param vdd={{VDD}}
.temp {{TEMP}}

VDD   VDD 0 {vdd}

* Both devices are 1 um wide, so a drain current in uA is also the current
* per um of width.

* nmos
VDN   nd 0 {vdd}
XN    nd VDD 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* pmos
VDP   pd 0 0
XP    pd 0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* temperature probe
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

.control
{{CONTROL}}
.endc

.end
