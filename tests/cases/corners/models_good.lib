* Corner file for the model reader tests. Values are made up.

.param global_only = 3

.LIB mos_tt
  .param dev_nmos_ctl = 1.2
  .param dev_pmos_ctl=1.9 dev_pmos_muew = 1.0   $ two on one line
  .param dev_nmos_muew
  + = 0.5
  .include made_up_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .param dev_nmos_ctl = 0.5
  .param dev_pmos_ctl=2.4 dev_pmos_muew = 1.0   $ two on one line
  .param dev_nmos_muew
  + = 0.5
  .include made_up_mod.lib
.ENDL mos_ss

.LIB mos_ff
  .param dev_nmos_ctl = 1.9
  .param dev_pmos_ctl=1.4 dev_pmos_muew = 1.0   $ two on one line
  .param dev_nmos_muew
  + = 0.5
  .include made_up_mod.lib
.ENDL mos_ff

.LIB mos_sf
  .param dev_nmos_ctl = 0.5
  .param dev_pmos_ctl=1.4 dev_pmos_muew = 1.0   $ two on one line
  .param dev_nmos_muew
  + = 0.5
  .include made_up_mod.lib
.ENDL mos_sf

.LIB mos_fs
  .param dev_nmos_ctl = 1.9
  .param dev_pmos_ctl=2.4 dev_pmos_muew = 1.0   $ two on one line
  .param dev_nmos_muew
  + = 0.5
  .include made_up_mod.lib
.ENDL mos_fs

.lib other.lib mos_tt
