gigue-echo output noise: reset and readout .noise plus kT/C of the cell
* ---------------------------------------------------------------------------
* noise.sp    output noise of one replayed sample
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8

* ---------------------------------------------------------------------------
* Channel 0 read through the multiplexer and the buffer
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
ERDW  rdw   0 hi 0 0
VSEL  sel0  0 {vdd}

* A control block cannot read {vdd}, so alter switches RDW through ERDW's gain.

.include ../cells/gigue_echo.sp
.include bias_loads.inc

XANALOG vdda 0 0 vref vtest aout vref vref vref hi 0 0 0 out ib0 ib1 ib2 ib3
+ gigue_echo_analog
XCH vdda 0 vin vref vtest 0 aout ib0 0
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 rdw rst 0 0 rdo 0 sca_channel
XLOAD1 vdda 0 ib1 absent_bias_load
XLOAD2 vdda 0 ib2 absent_bias_load
XLOAD3 vdda 0 ib3 absent_bias_load
COUT out 0 5p

* ---------------------------------------------------------------------------
* Operating-point holds
* ---------------------------------------------------------------------------

* The summing node has no DC path in readout. RHOLD and RCELL hold it for the
* operating point only: both are noiseless and take 1e18 ohm in the small-signal
* analyses, so the cell's feedback stays capacitive down to 1 Hz, which with
* 1 Gohm it would not be below 700 Hz.
RHOLD xch.refl vref    1g noisy=0 ac=1e18
RCELL xch.refl xch.pl  1g noisy=0 ac=1e18

* 250 pA through RCELL sets the readout output near mid-range, 0.9 V
IHOLD xch.refl 0 dc 0

* The select latch is opaque while the phase lines are high in readout, so its
* node floats at DC. VLATCH stands for the level it holds.
VLATCH xch.xc0.sl 0 {vdd}

* ---------------------------------------------------------------------------
* Capacitance probes
* ---------------------------------------------------------------------------

* Summing node, with the reset and output switches open. The large capacitor
* on AOUT, switched in by alter, keeps the open-loop amplifier's output still,
* so its coupling to the summing node is not multiplied by the gain.
IPROBE 0 xch.refl dc 0 ac 0
CHOLD  aout 0 1e-18

* one storage capacitor alone, as drawn in the cell
XCELL  cell 0 sky130_fd_pr__cap_mim_m3_1 W=10.6 L=10.6
RCPROB cell 0 1g noisy=0
ICELL  0 cell dc 0 ac 0

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------

.control
* The floating top plates get 1 Tohm to ground for the operating point, and
* their noise lies below 1 Hz.
option rshunt=1e12 itl1=1000
set wr_vecnames
set wr_singlescale

* Every generator's own density is written, one point a summary, because
* measure/noise.py takes the part common to reset and readout generator by
* generator and sets the band and the interval there.

* reset: S3 and S4 closed, no cell connected
noise v(xch.refl) vrefs dec 20 1 10g 1
setplot noise1
wrdata noise_reset.txt all

* readout: S3 open, cell 0 in the feedback path, channel 0 selected
alter vrst dc=0
alter erdw gain=1
alter ihold dc=250p
noise v(out) vrefs dec 20 1 10g 1
setplot noise3
wrdata noise_readout.txt all

* capacitances at 1 MHz, reset and output switches open
alter erdw gain=0
alter vrdo dc=0
alter ihold dc=0
alter chold c=1u
alter iprobe acmag=1
alter icell acmag=1
ac lin 1 1meg 1meg
let cp = imag(1 / v(xch.refl)) / (2 * pi * 1e6)
let cell = imag(1 / v(cell)) / (2 * pi * 1e6)
let kelvin = $temp + 273.15
echo "cp cell kelvin" > noise_capacitance.txt
echo "$&cp $&cell $&kelvin" >> noise_capacitance.txt
rusage all
.endc

.end
