* the nmos factor in the ss corner only
.LIB mos_ss
  .param sg13g2_lv_nmos_toxo   = 1.0400
.ENDL mos_ss
