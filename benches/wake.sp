gigue-echo wake-up: power-down release to OUT settled at VREF

.param vdd=1.8 vddd=1.8
.param period_fast=50n n_fast=1000 period_slow=500n duty=0.5 t_pause=0
.param t_wake=1.013u t_trig=100u
.param vtest_level=0.9 test_mode=0

.include frame.inc

VS0 vs0 0 0.9
VS1 vs1 0 0.9
VS2 vs2 0 0.9
VS3 vs3 0 0.9
RS0 vs0 vin0 50
RS1 vs1 vin1 50
RS2 vs2 vin2 50
RS3 vs3 vin3 50

.control
set wr_vecnames
set wr_singlescale
save v(pd) v(out) v(xrec.trk)
* A 10 ns maximum step: the clock's edges every 25 ns set the steps, and the
* settling time is read at the first time point in the band, so within one
* step of its true value and never early. The run ends 3 us after the
* release, which leaves over 1 us after the end of the clear.
tran 1n 4u 0 10n
rusage all
wrdata wake.txt v(pd) v(out)

* The clear ends with the largest event after the bias start-up, so a run
* whose sequencer never arms must fail rather than settle early.
meas tran armed when v(xrec.trk)=0.8 rise=1
let arm_us = armed * 1e6
echo "arm_us = $&arm_us"
.endc

.end
