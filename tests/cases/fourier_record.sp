fourier record of a soft-clipped 1 kHz current
* ----------------------------------------------------------------------------
* fourier_record.sp    Soft-clipped 1 kHz current for ngspice fourier
* ----------------------------------------------------------------------------

* 100 nA x tanh(1.5 sin), odd harmonics only, about 12 % THD
Bclip       0           out         i=100n*tanh(1.5*sin(2*pi*1k*time))
Vsense      out         0           0

.control
set wr_singlescale
set wr_vecnames

* harmonics 0 to 20, so THD sums 2 to 20
set nfreqs = 21

* fourier resamples its last period on this grid. At 64 points it falls on
* the record's own samples; the default 200 points interpolate linearly
* between them and damp the harmonics, reading 0.08 % of THD low.
set fourgridsize = 64

tran 15.625u 6.984375m 3m
linearize vsense#branch
wrdata dr_record.txt vsense#branch
fourier 1k vsense#branch
.endc

.end
