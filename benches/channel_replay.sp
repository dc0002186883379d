channel_replay: drawn channel stores 1.2 V in one even and one odd cell and replays both
* ---------------------------------------------------------------------------
* channel_replay.sp    even and odd cell replayed through the amplifier
* ---------------------------------------------------------------------------

.param vdd=1.8 vddd=1.8 vin_level=1.2
.param t0=2u

* ---------------------------------------------------------------------------
* Supplies, reference, inputs and bias
* ---------------------------------------------------------------------------

VDDA  vdda   0 {vdd}
VREFS vrefs  0 0.65
RREF  vrefs  vref 50
VINS  vins   0 {vin_level}
RIN   vins   vin 50
VTSTS vtests 0 0.9
RTST  vtests vtest 50

.include ../cells/cgm_bias.sp
.include bias_loads.inc

XBIAS  vdda 0 0 ib0 ib1 ib2 ib3 ibuf cgm_bias
XLOAD2 vdda 0 ib2 absent_bias_load
XLOAD3 vdda 0 ib3 absent_bias_load
XLOADB vdda 0 ibuf absent_bias_load

* ---------------------------------------------------------------------------
* Controls, 50 ohm and 200 ps edges
* ---------------------------------------------------------------------------

* CLK at 20 MHz rises at every multiple of 50 ns. After the bias has
* settled, CAP opens the gate in a low half-period, cell 0 samples on the
* fall at t0 + 75 ns and cell 1 on the rise at t0 + 100 ns. Each SEL
* changes only while its own phase is low.
* Readout follows the 2 MHz edge table. SEL moves 250 ns before each
* connection (t0 + 150 ns and t0 + 1150 ns), the second time on the instant
* on which RDW falls and RST rises. RST falls and RDW rises together at
* t0 + 400 ns and t0 + 1400 ns.
VCK   cks   0 pulse(0 {vddd} 0 0.2n 0.2n 24.8n 50n)
VCAP  caps  0 pwl(0 0 {t0+37.5n} 0 {t0+37.7n} {vddd} {t0+112.5n} {vddd} {t0+112.7n} 0)
VTRK  trks  0 pwl(0 {vddd} {t0+137.5n} {vddd} {t0+137.7n} 0)
VRDO  rdos  0 pwl(0 0 {t0+162.5n} 0 {t0+162.7n} {vddd})
VSELA sela  0 pwl(0 0 {t0+40n} 0 {t0+40.2n} {vddd} {t0+90n} {vddd} {t0+90.2n} 0
+                 {t0+150n} 0 {t0+150.2n} {vddd} {t0+1150n} {vddd} {t0+1150.2n} 0)
VSELB selb  0 pwl(0 0 {t0+60n} 0 {t0+60.2n} {vddd} {t0+110n} {vddd} {t0+110.2n} 0
+                 {t0+1150n} 0 {t0+1150.2n} {vddd})
VSELC selc  0 pwl(0 0 {t0+40n} 0 {t0+40.2n} {vddd} {t0+90n} {vddd} {t0+90.2n} 0
+                 {t0+1150n} 0 {t0+1150.2n} {vddd})
VSELD seld  0 pwl(0 0 {t0+60n} 0 {t0+60.2n} {vddd} {t0+110n} {vddd} {t0+110.2n} 0
+                 {t0+150n} 0 {t0+150.2n} {vddd} {t0+1150n} {vddd} {t0+1150.2n} 0)
VRST  rsts  0 pwl(0 {vddd} {t0+400n} {vddd} {t0+400.2n} 0 {t0+1150n} 0 {t0+1150.2n} {vddd}
+                 {t0+1400n} {vddd} {t0+1400.2n} 0)
VRDW  rdws  0 pwl(0 0 {t0+400n} 0 {t0+400.2n} {vddd} {t0+1150n} {vddd} {t0+1150.2n} 0
+                 {t0+1400n} 0 {t0+1400.2n} {vddd})
RCK   cks   clk  50
RCAP  caps  cap  50
RTRK  trks  trk  50
RRDO  rdos  rdo  50
RSELA sela  sel0a 50
RSELB selb  sel1a 50
RSELC selc  sel0b 50
RSELD seld  sel1b 50
RRST  rsts  rst  50
RRDW  rdws  rdw  50

* ---------------------------------------------------------------------------
* Two channels that read their cells in opposite orders
* ---------------------------------------------------------------------------

* A second read in a row reads about 1 mV higher on the drawn channel, so
* channel A reads cell 0 first and channel B cell 1 first, and the odd/even
* figure averages the two.
XCHA vdda 0 vin vref vtest clk aouta ib0 0
+ sel0a sel1a 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cap rdw rst trk 0 rdo 0 sca_channel
XCHB vdda 0 vin vref vtest clk aoutb ib1 0
+ sel0b sel1b 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cap rdw rst trk 0 rdo 0 sca_channel
COUTA aouta 0 60f $ multiplexer input and wire
COUTB aoutb 0 60f

* ---------------------------------------------------------------------------
* Replayed levels
* ---------------------------------------------------------------------------

.csparam vin_level={vin_level}
.csparam t_first={t0+1000n}
.csparam t_second={t0+2000n}
.csparam t_stop={t0+2050n}

.control
save v(aouta) v(aoutb)
tran 0.2n $&t_stop 0 2n
let t_first_from = t_first - 50n
let t_second_from = t_second - 50n
meas tran a_even avg v(aouta) from=$&t_first_from to=$&t_first
meas tran a_odd  avg v(aouta) from=$&t_second_from to=$&t_second
meas tran b_odd  avg v(aoutb) from=$&t_first_from to=$&t_first
meas tran b_even avg v(aoutb) from=$&t_second_from to=$&t_second
let even_mv = ((a_even + b_even) / 2 - vin_level) * 1e3
let odd_mv = ((a_odd + b_odd) / 2 - vin_level) * 1e3
let odd_even_mv = odd_mv - even_mv
let error_mv = (even_mv + odd_mv) / 2
let order_mv = ((a_odd - a_even) - (b_odd - b_even)) / 2 * 1e3
echo "even_mv = $&even_mv"
echo "odd_mv = $&odd_mv"
echo "odd_even_mv = $&odd_even_mv"
echo "error_mv = $&error_mv"
echo "order_mv = $&order_mv"
rusage all
.endc

.end
