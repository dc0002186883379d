* ---------------------------------------------------------------------------
* bias_startup.sp    cgm_bias start-up after supply ramp and PD release
* ---------------------------------------------------------------------------

* VDDA ramps from 0 V to vdd over 0 to 20 us with PD low. PD is asserted from
* 40 us to 50 us. Each time is measured from the end of its event (the end of
* the ramp, the PD fall) to the last entry of IB0's current into a 5 % band
* around its final value, and reads 0 where the current is already in the band.

* ---------------------------------------------------------------------------
* Supplies, reference and power-down
* ---------------------------------------------------------------------------

VDDA    vdda   0  pwl(0 0 20u {vdd})
VLOAD   vload  0  pwl(0 0 20u {vdd})     $ receiving blocks, apart for the bias current
VREFS   vrefs  0  pwl(0 0 20u 0.65)
RREF    vrefs  vref 50
VPD     pds    0  pulse(0 {vddd} 40u 100p 100p 10u 1)
RPD     pds    pd 50

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

XBIAS   vdda 0 pd ib0 ib1 ib2 ib3 ibuf cgm_bias
VM0     ib0_amp ib0 0

* ---------------------------------------------------------------------------
* Receiving blocks
* ---------------------------------------------------------------------------

* The channel amplifiers on IB0 to IB3 are followers of VREF, as in reset,
* and the buffer on IBUF follows VREF into the ADC's 5 pF. The rest of a
* channel is left out to keep the run short. Its only device on IBIAS is the
* clamp bias mirror, with a fortieth of the amplifier's gate area there.
.include ../cells/sca_amp.sp

XAMP0   vload 0 vref aout0 aout0 ib0_amp pd sca_amp
XAMP1   vload 0 vref aout1 aout1 ib1 pd sca_amp
XAMP2   vload 0 vref aout2 aout2 ib2 pd sca_amp
XAMP3   vload 0 vref aout3 aout3 ib3 pd sca_amp
XBUF    vload 0 vref out ibuf pd out_buffer
COUT    out    0  5p

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------

* Gear integration: with the trapezoidal rule the diode node rings by a few
* microvolts from step to step after PD release, which shows as a 1 uA
* alternating error in IB0's current for tens of microseconds.
.option method=gear

.control
save i(vm0) i(vdda) i(vload) v(vdda)
tran 10n 80u 0 10n

meas tran final_ramp find i(vm0) at=39.5u
meas tran final_release find i(vm0) at=79.5u
meas tran bias_supply find i(vdda) at=39.5u
meas tran pd_supply avg i(vdda) from=45u to=49.9u
meas tran pd_load avg i(vload) from=45u to=49.9u

let miss_ramp = abs(i(vm0) - final_ramp) - 0.05 * abs(final_ramp)
let miss_release = abs(i(vm0) - final_release) - 0.05 * abs(final_release)
meas tran t_ramp when miss_ramp=0 fall=last from=0 to=39.5u
meas tran t_release when miss_release=0 fall=last from=50u to=79.5u
meas tran ramp_entry_v find v(vdda) at=t_ramp

let ramp_us = 1e6 * (t_ramp - 20u)
if ramp_us < 0
  let ramp_us = 0
end
let release_us = 1e6 * (t_release - 50u)
* a bias that never starts has no band to enter; charge it the whole wait
if abs(final_ramp) < 5u
  let ramp_us = 19.5
end
if abs(final_release) < 5u
  let release_us = 29.5
end
let start_us = ramp_us
if release_us > ramp_us
  let start_us = release_us
end

let ib0_ua = 1e6 * final_release
let bias_ua = -1e6 * bias_supply
let pd_na = -1e9 * (pd_supply + pd_load)
print ramp_entry_v ramp_us release_us start_us ib0_ua bias_ua pd_na
.endc

.end
