amp_gap: channel output drift between reset release and cell connection in readout
* ---------------------------------------------------------------------------
* amp_gap.sp    amplifier drift in the readout reset gap
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param period=500n t_release=1u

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

* CLK at 2 MHz rises at t_release. Cell 3 is read from the rising edge a
* period earlier. On the falling edge between, RDW falls, RST rises and SEL
* moves from cell 3 to cell 4. RST falls and RDW rises on the edge at
* t_release, as in the readout edge table.
VCK   cks   0 pulse(0 {vddd} {t_release-2*period} 0.2n 0.2n {period/2-0.2n} {period})
VRST  rsts  0 pwl(0 {vddd} {t_release-period+0.3n} {vddd} {t_release-period+0.5n} 0
+                 {t_release-period/2+0.3n} 0 {t_release-period/2+0.5n} {vddd}
+                 {t_release+0.3n} {vddd} {t_release+0.5n} 0)
VRDW  rdws  0 pwl(0 0 {t_release-period+0.3n} 0 {t_release-period+0.5n} {vddd}
+                 {t_release-period/2+0.3n} {vddd} {t_release-period/2+0.5n} 0
+                 {t_release+0.3n} 0 {t_release+0.5n} {vddd})
VSELA selas 0 pwl(0 {vddd} {t_release-period/2+0.3n} {vddd} {t_release-period/2+0.5n} 0)
VSELB selbs 0 pwl(0 0 {t_release-period/2+0.3n} 0 {t_release-period/2+0.5n} {vddd})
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

* cells 3 and 4 hold inputs of 0.85 V and 0.95 V: top plates at 2 VREF - Vin
.ic v(xch.xc3_top)=0.45 v(xch.xc4_top)=0.35

* ---------------------------------------------------------------------------
* Drift over the gap, connection margin and enable glitch
* ---------------------------------------------------------------------------

* S3 counts as off once RST has fallen to VREF, where its gate-source voltage
* is zero. That is later than its threshold crossing at every corner, so the
* margin is never overstated. The drift ends where the delayed read window
* reaches the write gate, before any read-window edge acts on the cells. The
* phase lines' edge that follows kicks the plate line before cell 4 conducts,
* and that kick is printed apart, up to cell 4's EN leaving ground.
.csparam vhalf={vdd/2}
.csparam vlift={vdd/10}
.csparam vref_level=0.65
.csparam t_step={t_release-period/2}
.csparam t_release={t_release}
.csparam t_read={t_release+500n}
.csparam t_stop={t_release+510n}

.control
save v(aout) v(rst) v(rdw) v(xch.xc4_en) v(xch.rdwd)
tran 0.1n $&t_stop 0 0.5n
meas tran reset_v   find v(aout) at=$&t_release
meas tran t_off     when v(rst)=$&vref_level fall=1 td=$&t_release
meas tran t_window  when v(rdw)=$&vhalf rise=1 td=$&t_release
meas tran t_gate    when v(xch.rdwd)=$&vhalf rise=1 td=$&t_release
meas tran t_lift    when v(xch.xc4_en)=$&vlift rise=1 td=$&t_release
meas tran t_on      when v(xch.xc4_en)=$&vhalf rise=1 td=$&t_release
meas tran gate_v    find v(aout) at=$&t_gate
meas tran lift_v    find v(aout) at=$&t_lift
meas tran read_v    find v(aout) at=$&t_read
meas tran en_peak   max v(xch.xc4_en) from=$&t_step to=$&t_release
let drift_signed_mv = (gate_v - reset_v) * 1e3
let drift_mv = abs(drift_signed_mv)
let phase_kick_mv = (lift_v - gate_v) * 1e3
let window_delay_ns = (t_gate - t_window) * 1e9
let connect_margin_ns = (t_on - t_off) * 1e9
let enable_glitch_v = en_peak
echo "drift_signed_mv = $&drift_signed_mv"
echo "drift_mv = $&drift_mv"
echo "phase_kick_mv = $&phase_kick_mv"
echo "window_delay_ns = $&window_delay_ns"
echo "connect_margin_ns = $&connect_margin_ns"
echo "enable_glitch_v = $&enable_glitch_v"
.endc

.end
