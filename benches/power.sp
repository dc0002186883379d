gigue-echo power: power-down current with CLK running, then readout power

.param vdd=1.8 vddd=1.8
.param period_fast=50n n_fast=105 period_slow=500n duty=0.5 t_pause=0
.param t_wake=3.013u t_trig=3.963u
.param vtest_level=0.9 test_mode=0

.include frame.inc

.include bursts.inc

.control
save i(vdda) v(vdda)
tran 1n 18.6u 0 20n
rusage all

* power-down with the 20 MHz clock running, then two whole cell periods of readout
meas tran pd_amps avg i(vdda) from=1u to=2.95u
meas tran read_amps avg i(vdda) from=10.5u to=18.5u
meas tran supply avg v(vdda) from=10.5u to=18.5u
let pd_ua = -pd_amps*1e6
let readout_mw = -read_amps*supply*1e3
echo "pd_ua = $&pd_ua"
echo "readout_mw = $&readout_mw"
.endc

.end
