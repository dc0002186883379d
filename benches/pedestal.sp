gigue-echo pedestals: VTEST captured through the test switch into every cell of channel 0

.param vdd=1.8 vddd=1.8
.param period_fast=50n n_fast=49 period_slow=500n duty=0.5 t_pause=0
.param t_wake=0.213u t_trig=1.163u
.param vtest_level=0.9 test_mode=1

.include channel_frame.inc

* the burst stays on, so a leaky input switch shows as a pedestal
VS0 vs0 0 sin(0.9 0.3 2meg 0 0 0)
RS0 vs0 vin0 50

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(valid) v(out) v(vtest)
tran 1n $&t_last_read 0 100n
rusage all
wrdata pedestal.txt v(clk) v(valid) v(out) v(vtest)
.endc

.end
