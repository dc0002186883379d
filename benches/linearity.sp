gigue-echo linearity: a 0.6 to 1.2 V ramp captured at 40 MS/s and replayed, one channel

.param vdd=1.8 vddd=1.8
.param period_fast=50n n_fast=100 period_slow=250n
.param t_wake=0.213u t_trig=3.013u t_read=5.513u
.param vtest_level=0.9 test_mode=0

.include channel_frame.inc

* ---------------------------------------------------------------------------
* Ramp through 50 ohm
* ---------------------------------------------------------------------------

* TRIG is taken at 3.05 us, so cell 0 samples at 3.225 us and cell 31 at
* 4.000 us. The ramps cross 0.6 V and 1.2 V there and run on 125 ns
* beyond both ends, so a few ns of aperture delay stay on the ramp.
VS0 vs0 0 pwl(0 0.503 3.1u 0.503 4.125u 1.297)
RS0 vs0 vin0 50

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(cap) v(valid) v(out) v(vs0)
tran 1n $&t_last_read 0 100n
rusage all
wrdata linearity.txt v(clk) v(cap) v(valid) v(out) v(vs0)
.endc

.end
