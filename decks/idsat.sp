* dapath idsat deck: sg13_lv_nmos and sg13_lv_pmos saturation current
*
* IDSAT is |Id| at |Vgs| = |Vds| = VDD and Vbs = 0. Both devices are 1 um
* wide, so the drain current in uA is already the current per um of width.
* dapath replaces the section, vdd, temperature and control block below.
* Run alone as `ngspice -b idsat.sp` with PDK=ihp-sg13g2, in a folder that
* holds the kit's .spiceinit.

.lib cornerMOSlv.lib mos_tt

.param vdd=1.2
.temp 25

VDD   VDD 0 {vdd}

* nmos: gate at VDD, drain on its own source so that Vds can be swept
VDN   nd 0 {vdd}
XN    nd VDD 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* pmos: source and bulk at VDD, gate and drain at ground
VDP   pd 0 0
XP    pd 0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* temperature in force, printed on every result line
BTEMP tk 0 V=temper
RTEMP tk 0 1meg

* Each result line reads: @@ idsat INDEX LABEL SECTION DEVICE values = (
* IDSAT_uA_per_um |Vgs| |Vds| TEMP ). A failed operating point leaves the
* values at -1, which the reader refuses.
.control
set num_threads=1
set numdgt=12
set width=1000
* 0 deck mos_tt
op
let values = -unitvec(4)
let values[0] = abs(i(vdn)) * 1e6
let values[1] = v(VDD)
let values[2] = v(nd)
let values[3] = v(tk)
echo -n "@@ idsat 0 deck mos_tt nmos "
print line values
let values = -unitvec(4)
let values[0] = abs(i(vdp)) * 1e6
let values[1] = v(VDD)
let values[2] = v(VDD) - v(pd)
let values[3] = v(tk)
echo -n "@@ idsat 0 deck mos_tt pmos "
print line values
destroy all
.endc

.end
