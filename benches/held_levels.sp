gigue-echo held levels: channel 0's first two cells with the input held at one level, one level a run

* ---------------------------------------------------------------------------
* held_levels.sp    one frame of the held-level bench, at one input level
* ---------------------------------------------------------------------------

* benches/held_levels.py runs this deck once for each of six levels from 0.6
* to 1.2 V, each in a fresh ngspice, and fits a line to each cell's replayed
* levels. The supplies, models and cells come from the corner's header and
* netlist.
.param period_fast=50n n_fast=49 period_slow=500n duty=0.5
.param t_wake=0.213u t_trig=1.163u t_pause=0
.param level=1.2 live=0.6
.param vtest_level=0.9 test_mode=0

* cell 1's strobe seven readout periods after the readout clock starts, ADC
* read 20 ns later
.csparam t_stop={t_slow + 7*period_slow + 100n}

.include channel_frame.inc

* The input sits at its level from the start, before the channel is armed,
* until 2.3 us, after cell 31 has sampled (2.15 us) and S1 has opened. It
* then moves to the far end of the range before the readout, so a channel
* that replays its live input reads the wrong level.
VS0 vs0 0 pwl(0 {level} 2.3u {level} 2.31u {live})
RS0 vs0 vin0 50

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vs0) v(clk) v(cap) v(read) v(valid) v(out)
tran 1n $&t_stop 0 100n
rusage all
wrdata held_levels.txt v(vs0) v(clk) v(cap) v(read) v(valid) v(out)
.endc

.end
