* made-up rhigh for tests/mismatch_inl.test: sheet mismatch only, no heads, no width offsets
.subckt rhigh 1 2 bn
.param w=0.5e-6 l=0.96e-6 mm_ok=1 b=0 m=1
+weff=w-0e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b
+rzspec=0
NR1 1 bn 2 rmod_rhigh L=leff W=weff m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
.model rmod_rhigh r3_cmc
+rsh=rsh_rhigh
+dfinf=0
+dp=1000
+xw=0
+smm_rsh=4  ; relative standard deviation for rsh [%]
+smm_w=0    ; absolute standard deviation for w [um]
+smm_l=0    ; absolute standard deviation for l [um]
.ends rhigh
