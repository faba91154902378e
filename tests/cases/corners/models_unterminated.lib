* Corner file whose last section is never closed. Values are made up.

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

