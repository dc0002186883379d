clear: the array cleared to VREF after a readout, one channel
* ---------------------------------------------------------------------------
* clear.sp    settling of the array in the clear
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8
.param period=50n t0=1u
.param clear_on=1 clear_off=15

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
* Clear controls, 50 ohm and 200 ps edges
* ---------------------------------------------------------------------------

* The sequencer's clear after a readout, 0.3 ns after each rising CLK edge:
* every SEL high and S4 open at t0, CLR and RDO high one period later, both
* low at clear_off periods, then the arming edge. RST stays high throughout.
.param t_on={t0+clear_on*period} t_off={t0+clear_off*period} t_arm={t0+(clear_off+1)*period}
VCK   cks   0 pulse(0 {vddd} 0 0.2n 0.2n {period/2-0.2n} {period})
VSEL  sels  0 pwl(0 0 {t0+0.3n} 0 {t0+0.5n} {vddd})
VSEL0 sel0s 0 pwl(0 0 {t0+0.3n} 0 {t0+0.5n} {vddd})
VCLR  clrs  0 pwl(0 0 {t_on+0.3n} 0 {t_on+0.5n} {vddd} {t_off+0.3n} {vddd} {t_off+0.5n} 0)
VRDO  rdos  0 pwl(0 {vddd} {t0+0.3n} {vddd} {t0+0.5n} 0 {t_on+0.3n} 0 {t_on+0.5n} {vddd}
+                 {t_off+0.3n} {vddd} {t_off+0.5n} 0)
VTRK  trks  0 pwl(0 0 {t_arm+0.3n} 0 {t_arm+0.5n} {vddd})
VHI   his   0 {vddd}
RCK   cks   clk  50
RSEL  sels  sel  50
RSEL0 sel0s sel0 50
RCLR  clrs  clr  50
RRDO  rdos  rdo  50
RTRK  trks  trk  50
RHI   his   hi   50

* ---------------------------------------------------------------------------
* Channel 0 with its bias, multiplexer and buffer
* ---------------------------------------------------------------------------

.include ../cells/gigue_echo.sp
.include bias_loads.inc

XANALOG vdda 0 0 vref vtest aout vref vref vref hi 0 0 0 out ib0 ib1 ib2 ib3
+ gigue_echo_analog
XCH vdda 0 vin vref vtest clk aout ib0 0
+ sel0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ 0 0 hi trk 0 rdo clr sca_channel
XLOAD1 vdda 0 ib1 absent_bias_load
XLOAD2 vdda 0 ib2 absent_bias_load
XLOAD3 vdda 0 ib3 absent_bias_load
COUT out 0 5p $ the ADC's input

* Every cell holds the top of the input range (1.2 V in, top plate at
* 2 VREF - 1.2 V), which kicks the plate line hardest when the cells connect.
.ic v(xch.xc0_top)=0.1    v(xch.xc1_top)=0.1    v(xch.xc2_top)=0.1    v(xch.xc3_top)=0.1
.ic v(xch.xc4_top)=0.1    v(xch.xc5_top)=0.1    v(xch.xc6_top)=0.1    v(xch.xc7_top)=0.1
.ic v(xch.xc8_top)=0.1    v(xch.xc9_top)=0.1    v(xch.xc10_top)=0.1   v(xch.xc11_top)=0.1
.ic v(xch.xc12_top)=0.1   v(xch.xc13_top)=0.1   v(xch.xc14_top)=0.1   v(xch.xc15_top)=0.1
.ic v(xch.xc16_top)=0.1   v(xch.xc17_top)=0.1   v(xch.xc18_top)=0.1   v(xch.xc19_top)=0.1
.ic v(xch.xc20_top)=0.1   v(xch.xc21_top)=0.1   v(xch.xc22_top)=0.1   v(xch.xc23_top)=0.1
.ic v(xch.xc24_top)=0.1   v(xch.xc25_top)=0.1   v(xch.xc26_top)=0.1   v(xch.xc27_top)=0.1
.ic v(xch.xc28_top)=0.1   v(xch.xc29_top)=0.1   v(xch.xc30_top)=0.1   v(xch.xc31_top)=0.1

* ---------------------------------------------------------------------------
* Distance of the array from VREF
* ---------------------------------------------------------------------------

* The storage nodes and the summing node are the array's state. Cells 0 and
* 31 sit at the ends of the drawn array and cell 16 in its middle. The plate
* line is printed apart, because S1 sets it to VIN at the arming edge.
BDEV worst 0 v=max(max(abs(v(xch.xc0_top)-v(vref)), abs(v(xch.xc16_top)-v(vref))),
+              max(abs(v(xch.xc31_top)-v(vref)), abs(v(xch.refl)-v(vref))))

.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_stop={t_off+150n}

.control
save v(worst) v(xch.pl) v(vref)
tran 0.1n $&t_stop 0 1n
rusage all
meas tran at_start find v(worst) at=$&t_on
meas tran residual find v(worst) at=$&t_off
meas tran settled when v(worst)=1m fall=last from=$&t_on to=$&t_off
meas tran plate find v(xch.pl) at=$&t_off
meas tran reference find v(vref) at=$&t_off
let start_mv = at_start * 1e3
let residual_mv = residual * 1e3
let settle_ns = (settled - t_on) * 1e9
let margin_ns = (t_off - settled) * 1e9
let plate_mv = (plate - reference) * 1e3
echo "start_mv = $&start_mv"
echo "residual_mv = $&residual_mv"
echo "settle_ns = $&settle_ns"
echo "margin_ns = $&margin_ns"
echo "plate_mv = $&plate_mv"
.endc

.end
