* two corners, ss before tt, with unequal factors
.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.2000
  .param sg13g2_lv_pmos_toxo   = 1.3000
.ENDL mos_ss

.LIB mos_tt
  .param sg13g2_lv_nmos_toxo   = 0.8000
  .param sg13g2_lv_pmos_toxo   = 0.9000
.ENDL mos_tt
