# gigue-echo

gigue-echo is a four-channel switched-capacitor transient recorder in SKY130 for a wearable ultrasound patch. Each channel captures a 32-sample echo window at 40 MS/s on 200 fF MIM cells, holds it, and replays it at 1 MS/s through a 4:1 multiplexer and a buffer into the patch's slow ADC. The recorder sleeps between frames and wakes within 2 us. It runs from 1.62 to 1.98 V over 0 to 70 C.

Each cell switch sits on the reference side of its capacitor. During capture the reference line is held at VREF and the plate line follows the input, so every switch opens at the same potential and only the input switch passes the signal. At readout the reference line becomes the summing node of the channel's folded-cascode amplifier and the plate line its output, so the stored sample is replayed non-inverting and first-order independent of the cell's capacitance.

## 1 Block diagram

```
            VIN0..3                      CLK PD RSTN TRIG READ TEST
               |                                  |
   +-----------v-----------+            +---------v---------+
   | sca_channel  x4       |<-----------| sca_seq (logic,   |--> VALID BUSY HOLD
   |  S1/ST -> plate line  | SEL[31:0]  | d_cosim, buf_2)   |
   |  32 cells, 200 fF     | CAP RDW RST|                   |
   |  S2 -> reference line | TRK TST RDO+---------+---------+
   |  folded-cascode amp   | CLR                  | M[3:0]
   +-----------+-----------+             +--------v--------+   +------------+
               | AOUT0..3 -------------->| out_mux 4:1 TG  |-->| out_buffer |--> OUT (5 pF)
               |                         +-----------------+   +------------+
   +-----------+-----------+                                         ^
   | cgm_bias (constant gm)|--- IB0..3 to the amplifiers, IBUF -----+
   +-----------------------+
```

## 2 Results

The channel (sca_channel) is drawn, and every bench that includes it simulates its extracted layout (capacitance only). The bias cell, the multiplexer, the buffer and the sequencer's input and output gates are simulated from their schematics with estimated wire loads. No figure comes from a model. The figures were made by `.ci/run` on a clean clone of commit 8a1e5ec with an empty HOME (the CI run), whose `signoff run` ended SIGNOFF PASS on the drawn channel's configuration and SIGNOFF OPEN or FAIL, not yet known: the recorder's run had not finished when the session ended (section 2.3) on the recorder's. The table gives each row's figure at the typical corner (tt, 1.8 V, 27 C) and its worst figure over the corners at which the row is judged.

| Row | Limit | Figure at tt | Worst figure (corner) | Source |
|---|---|---|---|---|
| replay_typical (burst.fit_error_mv) | at most 3.0 mV | 0.263 mV | | extracted channels |
| replay_corners (burst.fit_error_mv) | at most 6.0 mV | 0.263 mV | 0.534 mV (ss_cold) | extracted channels |
| nonlinearity (linearity.inl_pct) | at most 1 % | 0.075 % | 0.302 % (ss_cold) | extracted channel 0 |
| pedestal_spread (pedestal.spread_mv) | at most 4 mV, 8 mismatch samples | 0.213 mV (worst sample) | | extracted channel 0 |
| odd_even (pedestal.odd_even_mv), stretch | at most 1 mV, 8 mismatch samples | 0.136 mV (worst sample) | | extracted channel 0 |
| droop (droop.hold_mv) | at most 15 mV, ff_hot | | 2.17 mV (ff_hot) | extracted channel 0 |
| wake_up (wake.settle_us) | at most 2 us | 1.673 us | 1.675 us (ss_cold) | extracted channels |
| noise (noise.total_mv) | at most 0.6 mV | 0.516 mV | 0.538 mV (ss_hot) | extracted channel 0, estimate from .noise plus kT/C |
| readout_power (power.readout_mw) | at most 1.6 mW | not finished | | extracted channels |
| powerdown_current (power.pd_ua) | at most 1 uA | not finished | | extracted channels, CLK at 20 MHz |
| capture_80 (capture80.gain), stretch | at least 0.8 | 0.990 | not finished at the other corners | extracted channel 0 |
| amp_stability (amp_loop.phase_margin_deg) | at least 60 deg | 86.9 deg | 82.9 deg (ss_cold) | schematic amplifier with extracted line loads |
| buffer_stability (buffer_loop.phase_margin_deg) | at least 60 deg | 73.0 deg | 71.3 deg (ff_hot) | schematic |
| bias_startup (bias_startup.start_us) | at most 2 us | 0.060 us | 0.089 us (ss_hot) | schematic |
| amp_gap_drift (amp_gap.drift_mv), own row | at most 5 mV | 1.51 mV | 1.91 mV (fs) | extracted channel, `signoff sim` at each corner before the CI run |
| buffer_sweep_nonlinearity (buffer_sweep.inl_pct), own row | at most 0.1 % | 0.0025 % | 0.0089 % (ss_hot) | schematic, `signoff sim` at each corner before the CI run |
| buffer_sweep_loop_gain (buffer_sweep.loop_gain_db), own row | at least 42 dB | 71.7 dB | 60.0 dB (ss_hot) | schematic, `signoff sim` at each corner before the CI run |
| overload_low_shift (overload.low_shift_mv), own row | at most 1 mV, ff_hot | | 0.288 mV (ff_hot) | extracted channel 0, `signoff sim` after the CI run, frames run together |
| overload_high_shift (overload.high_shift_mv), own row | at most 1 mV, ff_hot | | 0.439 mV (ff_hot) | extracted channel 0, `signoff sim` after the CI run, frames run together |
| replay_odd_even (channel_replay.odd_even_mv), drawn channel | within 1 mV | 0.044 mV | -0.191 mV (ff_hot) | extracted channel |
| replay_error (channel_replay.error_mv), drawn channel | within 25 mV | -14.7 mV | -20.9 mV (ff_hot) | extracted channel |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | |

The burst replays the four 2 MHz bursts (0.3 V about 0.9 V, a quarter turn apart) with 0.246 mV rms on the even cells and 0.280 mV on the odd ones at tt, channel gains of 0.987 to 0.991 on the extracted channels (0.976 on the schematic before the channel was drawn), and an aperture delay of 0.18 ns common to the recorder. Channel 0, which has the shortest settling before its sample (DR-11), is compared with channels 1 to 3 below.

| Corner | Channel 0 (mV rms) | Channels 1 to 3 (mV rms) | Aperture delay (ns) |
|---|---|---|---|
| tt | 0.218 | 0.236 to 0.296 | 0.18 |
| ss_cold | 0.581 | 0.491 to 0.554 | -0.80 |
| ss_hot | 0.446 | 0.336 to 0.379 | -0.86 |
| ff_hot | 0.207 | 0.258 to 0.325 | 0.26 |
| fs | 0.226 | 0.230 to 0.262 | 0.08 |

"Not finished" in the table above marks a row whose runs had not ended in the CI run when these figures were copied. The pedestal figures are the worst of the eight mismatch samples at tt. The noise estimate is the root sum of kT/C of a 200 fF cell, the summing node's integrated noise with the reset closed, and the replay path's noise at OUT raised by the readout noise gain, which the bench takes from the summing-node capacitance that it measures.

### 2.1 Drawn channel

The channel is drawn by `layout/sca_channel.py` with gdstk alone, 816 um by 51.2 um. In the CI run the drawn channel had no DRC error in the kit's KLayout deck or in Magic's rules, matched its schematic in netgen (535 devices and 269 nets), and carried 3,318 fF of extracted wiring. The summing node (REFL) carries 237 fF of wiring, most of it to the ground shields that keep the plate line and the idle top plates off it, so a stored 1.2 V replays 14.7 mV low at tt (11.1 mV on the schematic). The noise bench measures the summing node's whole capacitance in its deck, 363 fF at tt, and takes the readout noise gain from it. The floorplan, matching and extracted wiring are in `doc/layout.rst`, and the plot below is made by `layout/plot.py`.

![sca_channel layout](doc/sca_channel_layout.png)

### 2.2 Crossed corners

Each block's shortest benches were run once outside CI at four crossed corners by `make crossed`: ss at 0 C and 1.62 V with low resistors and capacitors, ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, and ff at 70 C and 1.98 V with high resistors and capacitors. The last run, on the final design with the channel's extracted layout (linearity, amp_loop, amp_gap, wake, noise, bias_startup, buffer_loop and buffer_sweep, eight runs at a time, 20 minutes), met every row at every crossed corner, and its figures are in `doc/crossed_corners.rst`, which `corners/crossed.py` generated. The least margins there were the buffer's loop gain at ff_hot_lv (48.2 dB against 42 dB), the noise estimate at ff_hot_lv (0.558 mV against 0.6 mV, a corner at which the noise row is not locked) and the wake-up time at ss_cold_rclow (1.762 us against 2 us). The readout-gap drift was 1.21 to 1.87 mV.

### 2.3 Simulation cost

The frame benches run on ngspice's Sparse solver without device bypass, with a 100 ns maximum step, 2 ns edges on the readout clock and a pivot threshold of 1e-6. The design failure notes "Frame solver and its accuracy" and "Frame bench run time" give the comparisons and counters behind that choice. The CPU time of each frame run in the CI run is listed below, from ngspice's own counters, while eight runs shared the eight cores. For part of that time two more runs of the crossed corners shared the machine.

| Bench | Circuit | CPU at tt, extracted channel | Schematic, earlier CI run |
|---|---|---|---|
| burst | whole recorder, 139 us | 89.9 min (82.5 to 89.1 at the other corners) | 47.2 min |
| wake | whole recorder, 6 us | 15.4 min | 6.1 min |
| linearity | one channel, 139 us | 12.6 min (12.2 to 15.0 at the other corners) | 12.4 min |
| pedestal | one channel, 139 us | 14.0 to 18.6 min a sample | 9.0 to 11.7 min |

The drawn channel carries 2,603 extracted capacitors, and the burst's cost nearly doubled with them. The plan's budget of 40 minutes of one core for the burst and 8 minutes for a one-channel frame is missed by about a factor of two. The CI run on commit 8a1e5ec started at 04:25 UTC, and its recorder run was still going 95 minutes later, against the plan's limit of 90 minutes and the specification's aim of 30, so its whole time is not known. The overload bench then ran its three frames one after another. It now runs them at the same time, each in its own single-threaded ngspice, as does the droop bench with its two, and the burst's time-out is 130 minutes. These two changes came after the CI run, and only the overload bench was run with them (`signoff sim` at ff_hot, its three frames together in about 20 minutes of wall time beside the CI run).

Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the `signoff` sign-off tool, ngspice 45 with XSPICE and d_cosim, Verilator, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, which the machine image provides, and GNU make. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. Each first installs the C++ compiler (when it is missing), NumPy, pytest and gdstk, builds the sequencer from source and draws the channel (`make layout`). The first then runs the burst at typical and prints its figures. The second runs the measurement tests and the sequencer's edge test, then `signoff run` on the drawn channel's configuration and on the recorder's, and prints the pending list.

```
make burst
make test
```

`make sim BENCH=NAME CORNER=ss_cold` runs any other bench at any corner. `make crossed` runs each block's short benches outside CI at the crossed corners of `corners/crossed.toml` and writes their figures, misses included, to `doc/crossed_corners.rst`. `make tables` rebuilds the gm/ID and delay tables in `tables/`, which are generated by `tables/gmid.py` and committed.

## 4 Pins

The recorder's pins are listed below.

| Pin | Type | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, 1.62 to 1.98 V |
| VIN0 to VIN3 | analog in | channel inputs, 0.6 to 1.2 V |
| VREF | analog in | reference, 0.65 V, cell level and amplifier common mode |
| VTEST | analog in | tester-forced level, captured through ST when TEST is high |
| OUT | analog out | replayed samples into 5 pF |
| CLK | digital in | 20 MHz in capture, 4 MHz in readout (four periods a sample) |
| PD, RSTN, TRIG, READ, TEST | digital in | power-down, reset, capture start, readout start, test select |
| VALID, BUSY, HOLD | digital out | ADC strobe, frame in progress, capture held |

## 5 Operation

PD high holds the analog off. When PD falls the bias starts and the amplifiers sit in reset. The sequencer clears the array for 32 CLK periods and arms with the input switch tracking. TRIG starts capture five CLK edges after it is sampled. Each cell samples on the falling edge of its phase, even cells on the high phase of CLK and odd cells on the low phase, and each cell driver latches its select while its phase is low. Half a period after cell 31 samples, the steering switches open and HOLD rises. The host then changes CLK to 4 MHz and raises READ. Readout takes four CLK periods a sample, and the ADC samples OUT on the rising CLK edge while VALID is high.

## 6 Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the recorder top `gigue_echo.sp` that the benches include |
| logic | the sequencer in SystemVerilog and its Verilator build for d_cosim |
| benches | ngspice decks, one a bench of the configuration |
| measure | the post scripts that turn waveforms into figures |
| tables | gm/ID and delay tables with their generator |
| signoff | the configuration, the locked limits and the pending list |
| corners | the crossed corners, run outside CI, and their runner |
| layout | the gdstk script that draws sca_channel, and the script that plots it |
| tests | pytest tests of the measurements and of the sequencer's edges, with their inputs and the planted faults' patches in `tests/cases` |
| doc | the design review table, the channel's layout, the crossed-corner results and the notes on design failures |
