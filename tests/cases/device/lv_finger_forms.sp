* one group of 16 sg13_lv_nmos fingers of 2 um, per finger as extracted against the averaged form, mos_tt at 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* end fingers with an unshared drain column, inner fingers sharing both
vf finger_drain 0 dc 0 ac 1
xend1 finger_drain 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.38p ps=2.38u
xend2 finger_drain 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p pd=4.68u as=0.38p ps=2.38u
xinner finger_drain 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=14 ad=0.38p pd=2.38u as=0.38p ps=2.38u

va average_drain 0 dc 0 ac 1
xaverage average_drain 0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=16
+ as=%finger_as%p ad=%finger_ad%p ps=%finger_ps%u pd=%finger_pd%u

.control
set num_threads=1
set rndseed=1
foreach vds 0 0.75 1.5
  alter vf dc = $vds
  alter va dc = $vds
  ac lin 1 2.45e9 2.45e9
  let ratio = imag(i(va)) / imag(i(vf))
  print ratio
  destroy
end
.endc

.end
