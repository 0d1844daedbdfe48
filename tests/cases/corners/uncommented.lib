* cornerMOSlv sections where the last one has no comment of its own
* Slow n, Fast p
.LIB mos_sf
  .param sg13g2_lv_nmos_vfbo = 1.0
.ENDL mos_sf

.LIB mos_fs
  .param sg13g2_lv_nmos_vfbo = 1.0
.ENDL mos_fs
