gigue-echo buffer sweep: out_buffer following 0.55 to 1.25 V
* ---------------------------------------------------------------------------
* buffer_sweep.sp    out_buffer transfer over the amplifier output range
* ---------------------------------------------------------------------------

* The channel output is swept through 1 kohm, the multiplexer and the buffer
* into the ADC's 5 pF. The other three multiplexer inputs sit at VREF.

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------

VDDA    vdda   0  {vdd}
VDDD    vddd   0  {vddd}

VPD     pds    0  0
RPD     pds    pd 50
VSEL0   sel0s  0  {vddd}
RSEL0   sel0s  sel0 50
VSEL1   sel1s  0  0
RSEL1   sel1s  sel1 50

* ---------------------------------------------------------------------------
* Channel outputs
* ---------------------------------------------------------------------------

VSWEEP  sweeps 0  dc 0.9 ac 1
RSWEEP  sweeps in0 1k
VREFS   refs   0  0.65
RREF1   refs   in1 1k
RREF2   refs   in2 1k
RREF3   refs   in3 1k

* ---------------------------------------------------------------------------
* Readout path
* ---------------------------------------------------------------------------

XBIAS   vdda 0 pd ib0 ib1 ib2 ib3 ibuf cgm_bias
XMUX    vdda 0 in0 in1 in2 in3 bufin sel0 sel1 0 0 out_mux
XBUF    vdda 0 bufin out ibuf pd out_buffer
CADC    out 0 5p     $ ADC input

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------

.control
save v(out) v(sweeps) v(bufin)

* transfer over the range
dc vsweep 0.55 1.25 5m
let x = v(sweeps)
let y = v(out)

* straight-line fit
let mean_x = mean(x)
let mean_y = mean(y)
let gain = mean((x - mean_x) * (y - mean_y)) / mean((x - mean_x) * (x - mean_x))
let residual = y - mean_y - gain * (x - mean_x)
let inl_mv = 1e3 * vecmax(abs(residual))
let inl_pct = 100 * vecmax(abs(residual)) / (gain * (vecmax(x) - vecmin(x)))

* error against the input with the best fixed offset removed
let follow = y - x
let offset_mv = 0.5e3 * (vecmax(follow) + vecmin(follow))
let track_mv = 0.5e3 * (vecmax(follow) - vecmin(follow))

* incremental gain, end to end
let slope = deriv(y) / deriv(x)
let slope_min = vecmin(slope)
print gain inl_mv inl_pct offset_mv track_mv slope_min

* Loop gain at each end, as L = H/(1-H) from the buffer's IN pin to OUT at
* 1 kHz, where it still carries the common-mode error. The low end's figure
* is carried over in a variable, because each analysis starts a new plot.
alter vsweep dc = 0.55
ac lin 1 1k 1k
let low_db = db(mean((v(out) / v(bufin)) / (1 - v(out) / v(bufin))))
set low_db = "$&low_db"
alter vsweep dc = 1.25
ac lin 1 1k 1k
let loop_gain_low_db = $low_db
let loop_gain_high_db = db(mean((v(out) / v(bufin)) / (1 - v(out) / v(bufin))))
let loop_gain_db = loop_gain_low_db
if loop_gain_high_db < loop_gain_low_db
  let loop_gain_db = loop_gain_high_db
end
print loop_gain_low_db loop_gain_high_db loop_gain_db
.endc

.end
