* main bench in the short form
.param settle_periods=5 measure_periods=10 tstep=4p
.end
