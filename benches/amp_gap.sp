amp_gap: channel output drift between reset release and cell connection in readout
* ---------------------------------------------------------------------------
* amp_gap.sp    amplifier drift in the readout reset gap
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param period=250n t_release=500n

* ---------------------------------------------------------------------------
* Supplies, reference and inputs
* ---------------------------------------------------------------------------

VDDA  vdda   0 {vdd}
VREFS vrefs  0 0.65
RREF  vrefs  vref 50
VINS  vins   0 0.9
RIN   vins   vin 50
VTSTS vtests 0 0.9
RTST  vtests vtest 50

* ---------------------------------------------------------------------------
* Readout controls, 50 ohm and 200 ps edges
* ---------------------------------------------------------------------------

* CLK at 4 MHz with a rising edge at t_release. RST and the move of SEL from
* cell 3 to cell 4 follow that edge, and RDW rises on the next falling edge,
* half a period later, as in the readout edge table.
VCK   cks   0 pulse(0 {vddd} {t_release-2*period} 0.2n 0.2n {period/2-0.2n} {period})
VRST  rsts  0 pwl(0 {vddd} {t_release+0.3n} {vddd} {t_release+0.5n} 0)
VSELA selas 0 pwl(0 {vddd} {t_release+0.3n} {vddd} {t_release+0.5n} 0)
VSELB selbs 0 pwl(0 0 {t_release+0.3n} 0 {t_release+0.5n} {vddd})
VRDW  rdws  0 pwl(0 0 {t_release+period/2+0.3n} 0 {t_release+period/2+0.5n} {vddd})
VHI   his   0 {vddd}
RCK   cks   clk  50
RRST  rsts  rst  50
RSELA selas sel3 50
RSELB selbs sel4 50
RRDW  rdws  rdw  50
RHI   his   hi   50

* ---------------------------------------------------------------------------
* Channel 0 with its bias, multiplexer and buffer
* ---------------------------------------------------------------------------

.include ../cells/gigue_echo.sp
.include bias_loads.inc

XANALOG vdda 0 0 vref vtest aout vref vref vref hi 0 0 0 out ib0 ib1 ib2 ib3
+ gigue_echo_analog
XCH vdda 0 vin vref vtest clk aout ib0 0
+ 0 0 0 sel3 sel4 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 rdw rst 0 0 hi 0 sca_channel
XLOAD1 vdda 0 ib1 absent_bias_load
XLOAD2 vdda 0 ib2 absent_bias_load
XLOAD3 vdda 0 ib3 absent_bias_load
COUT out 0 5p $ the ADC's input

* cell 4 holds an input of 0.95 V: top plate at 2 VREF - 0.95 V
.ic v(xch.xc4.top)=0.35

* ---------------------------------------------------------------------------
* Drift over the gap
* ---------------------------------------------------------------------------

.csparam t_release={t_release}
.csparam t_connect={t_release+period/2}
.csparam t_read={t_release+period/2+625n}

.control
tran 0.1n 1.5u 0 0.5n
meas tran reset_v   find v(aout) at=$&t_release
meas tran connect_v find v(aout) at=$&t_connect
meas tran read_v    find v(aout) at=$&t_read
let drift_signed_mv = (connect_v - reset_v) * 1e3
let drift_mv = abs(drift_signed_mv)
echo "drift_signed_mv = $&drift_signed_mv"
echo "drift_mv = $&drift_mv"
.endc

.end
