* one group of 16 fingers of 5 um, per finger as magic extracts it against the averaged form, mos_tt at 27 C
.lib cornerMOShv.lib mos_tt
.temp 27

* end fingers with an unshared drain column, inner fingers sharing both
vf finger_drain 0 dc 0 ac 1
xend1 finger_drain 0 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p pd=10.68u as=0.95p ps=5.38u
xend2 finger_drain 0 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 ad=1.7p pd=10.68u as=0.95p ps=5.38u
xinner finger_drain 0 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=14 ad=0.95p pd=5.38u as=0.95p ps=5.38u

va average_drain 0 dc 0 ac 1
xaverage average_drain 0 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=16
+ as=%finger_as%p ad=%finger_ad%p ps=%finger_ps%u pd=%finger_pd%u

.control
set num_threads=1
set rndseed=1
foreach vds 0 1.78 3.56
  alter vf dc = $vds
  alter va dc = $vds
  ac lin 1 2.45e9 2.45e9
  let ratio = imag(i(va)) / imag(i(vf))
  print ratio
  destroy
end
.endc

.end
