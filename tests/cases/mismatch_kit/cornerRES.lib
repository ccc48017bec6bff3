* made-up corner file for tests/mismatch_inl.test
.LIB res_typ
  .param rsh_rhigh = 999
.ENDL res_typ

.LIB res_typ_mismatch
  .param rsh_rhigh = 1000
.include resistors_mod_mismatch.lib
.ENDL res_typ_mismatch
