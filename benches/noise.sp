gigue-echo output noise: .noise of the replay path plus kT/C of the cell

.param vdd=1.8 vddd=1.8

* ---------------------------------------------------------------------------
* Channel 0 held in reset with the output switch closed, read through the
* multiplexer and the buffer
* ---------------------------------------------------------------------------

VDDA  vdda  0 {vdd}
VREFS vrefs 0 0.65 ac 1
RREF  vrefs vref 50
VIN   vins  0 0.9
RIN   vins  vin 50
VTST  vtest 0 0.9
VHI   hi    0 {vdd}
VRST  rst   0 {vdd}
VRDO  rdo   0 {vdd}

.include ../cells/gigue_echo.sp
.include bias_loads.inc

XANALOG vdda 0 0 vref vtest aout vref vref vref hi 0 0 0 out ib0 ib1 ib2 ib3
+ gigue_echo_analog
XCH vdda 0 vin vref vtest 0 aout ib0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 rst 0 0 rdo 0 sca_channel
XLOAD1 vdda 0 ib1 absent_bias_load
XLOAD2 vdda 0 ib2 absent_bias_load
XLOAD3 vdda 0 ib3 absent_bias_load
COUT out 0 5p

* ---------------------------------------------------------------------------
* Summing-node capacitance probe
* ---------------------------------------------------------------------------

* Used only with the reset and output switches open. The 1 Gohm holds the
* summing node at VREF for the operating point, and the large capacitor on
* AOUT, switched in by alter, keeps the open-loop amplifier's output still,
* so its coupling to the summing node is not multiplied by the gain.
RHOLD xch.refl vref 1g
IPROBE 0 xch.refl dc 0 ac 0
CHOLD aout 0 1e-18

.control
* the floating top plates and select latches get 1 Tohm to ground for the
* operating point; their noise lies below 1 Hz, outside the band
option rshunt=1e12 itl1=1000
op
noise v(out) vrefs dec 20 10k 10g
noise v(xch.refl) vrefs dec 20 10k 10g
let out_reset = noise2.onoise_total
let refl_reset = noise4.onoise_total
set out_reset = $&out_reset
set refl_reset = $&refl_reset

* summing-node capacitance, from the reactance at 1 MHz
alter vrst dc=0
alter vrdo dc=0
alter chold c=1u
alter iprobe acmag=1
ac lin 1 1meg 1meg
let cp = -1 / (2 * pi * 1e6 * imag(v(xch.refl)))
let cp_ff = cp * 1e15

* kT/C of a 200 fF cell; the reset error is the summing node's own noise with
* the reset closed, taken whole at the output; the amplifier and buffer
* noise at OUT is raised by the readout noise gain 1/beta, with beta set by
* the cell against the summing-node capacitance just measured
let kelvin = $temp + 273.15
let ktc = sqrt(1.380649e-23 * kelvin / 200e-15)
let ktc_sum = sqrt(1.380649e-23 * kelvin / cp)
let beta = 200e-15 / (200e-15 + cp)
let total = sqrt(ktc^2 + $refl_reset^2 + $out_reset^2 / beta)
let ktc_uv = ktc * 1e6
let ktc_sum_uv = ktc_sum * 1e6
let reset_uv = $refl_reset * 1e6
let path_uv = $out_reset / sqrt(beta) * 1e6
let total_mv = total * 1e3
echo "cp_ff = $&cp_ff"
echo "ktc_uv = $&ktc_uv"
echo "ktc_sum_uv = $&ktc_sum_uv"
echo "reset_uv = $&reset_uv"
echo "path_uv = $&path_uv"
echo "total_mv = $&total_mv"
.endc

.end
