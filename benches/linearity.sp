gigue-echo linearity: a 0.6 to 1.2 V ramp captured at 40 MS/s and replayed, one channel

.param vdd=1.8 vddd=1.8
.param period_fast=50n n_fast=49 period_slow=500n duty=0.5 t_pause=0
.param t_wake=0.213u t_trig=1.163u
.param vtest_level=0.9 test_mode=0

.include channel_frame.inc

* ---------------------------------------------------------------------------
* Ramp through 50 ohm
* ---------------------------------------------------------------------------

* TRIG is taken at 1.2 us, so cell 0 samples at 1.375 us and cell 31 at
* 2.150 us. The ramp crosses 0.6 V and 1.2 V there and runs on 125 ns
* beyond both ends, so a few ns of aperture delay stay on the ramp.
VS0 vs0 0 pwl(0 0.503 1.25u 0.503 2.275u 1.297)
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
