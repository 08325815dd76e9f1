* a typical section with statistics that includes a model file the study does not know
.LIB mos_tt_stat
  .param sg13g2_lv_nmos_vfbo_norm = 1.0
  .include sg13g2_moslv_stat.lib
  .include sg13g2_moslv_extra.lib
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt_stat
