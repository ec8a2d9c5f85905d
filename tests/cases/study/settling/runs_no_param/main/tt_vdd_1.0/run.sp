* main bench with the committed long form
.param settle_periods=15 measure_periods=10 tstep=1p
.end
