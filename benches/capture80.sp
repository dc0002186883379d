gigue-echo capture at 80 MS/s: a 2 MHz burst on a 40 MHz clock, one channel

* ---------------------------------------------------------------------------
* Frame timing
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param period_fast=25n n_fast=53 period_slow=500n duty=0.5 t_pause=0
.param t_wake=0.219u t_trig=0.688u
.param vtest_level=0.9 test_mode=0

.include channel_frame.inc

VS0 vs0 0 sin(0.9 0.3 2meg 0 0 0)
RS0 vs0 vin0 50

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(cap) v(valid) v(out) v(vs0)
tran 1n $&t_last_read 0 100n
rusage all
wrdata capture80.txt v(clk) v(cap) v(valid) v(out) v(vs0)
.endc

.end
