gigue-echo burst: four 2 MHz bursts captured at 40 MS/s, replayed at 1 MS/s

* ---------------------------------------------------------------------------
* Frame timing
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param period_fast=50n n_fast=49 period_slow=500n duty=0.5 t_pause=0
.param t_wake=0.213u t_trig=1.163u
.param vtest_level=0.9 test_mode=0

.include frame.inc

.include bursts.inc

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(xrec.cap) v(valid) v(out) v(vs0) v(vs1) v(vs2) v(vs3)
tran 1n $&t_last_read 0 100n
rusage all
let cap = v(xrec.cap)
wrdata burst.txt v(clk) cap v(valid) v(out) v(vs0) v(vs1) v(vs2) v(vs3)
.endc

.end
