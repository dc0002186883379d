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

The channel (sca_channel) is drawn, and every bench that includes it simulates its extracted layout (capacitance only). The bias cell, the multiplexer, the buffer and the sequencer's input and output gates are simulated from their schematics with estimated wire loads. No figure comes from a model. The figures were made by `.ci/run` on a clean clone of commit 59b2d46 with an empty HOME (the CI run). It took 142 minutes and failed: the drawn channel's configuration ended SIGNOFF PASS, but in the recorder's the power bench was stopped at its 30-minute time-out, so readout_power and powerdown_current got no figure, and the recorder's run ended SIGNOFF FAIL (section 2.3). Every other row with a bench was met. The table gives each row's figure at the typical corner (tt, 1.8 V, 27 C) and its worst figure over the corners at which the row is judged.

| Row | Limit | Figure at tt | Worst figure (corner) | Source |
|---|---|---|---|---|
| replay_typical (burst.fit_error_mv) | at most 3.0 mV | 0.260 mV | | extracted channels |
| replay_corners (burst.fit_error_mv) | at most 6.0 mV | 0.260 mV | 0.526 mV (ss_cold) | extracted channels |
| nonlinearity (linearity.inl_pct) | at most 1 % | 0.076 % | 0.288 % (ss_cold) | extracted channel 0 |
| pedestal_spread (pedestal.spread_mv) | at most 4 mV, 8 mismatch samples | 0.192 mV (worst sample) | | extracted channel 0 |
| odd_even (pedestal.odd_even_mv), stretch | at most 1 mV, 8 mismatch samples | 0.120 mV (worst sample) | | extracted channel 0 |
| droop (droop.hold_mv) | at most 15 mV, ff_hot | | 2.17 mV (ff_hot) | extracted channel 0 |
| wake_up (wake.settle_us) | at most 2 us | 1.673 us | 1.677 us (ss_cold) | extracted channels, 2 ns maximum step (now 10 ns, 1.683 us at tt by `signoff sim`) |
| noise (noise.total_mv) | at most 0.6 mV | 0.516 mV | 0.538 mV (ss_hot) | extracted channel 0, estimate from .noise plus kT/C |
| readout_power (power.readout_mw) | at most 1.6 mW | no figure: time-out in the CI run | | extracted channels |
| powerdown_current (power.pd_ua) | at most 1 uA | no figure: time-out in the CI run | | extracted channels, CLK at 20 MHz |
| capture_80 (capture80.gain), stretch | at least 0.8 | 0.988 | 0.817 (ss_cold) | extracted channel 0 |
| amp_stability (amp_loop.phase_margin_deg) | at least 60 deg | | 82.9 deg (ss_cold) | schematic amplifier with extracted line loads |
| buffer_stability (buffer_loop.phase_margin_deg) | at least 60 deg | | 71.3 deg (ff_hot) | schematic |
| bias_startup (bias_startup.start_us) | at most 2 us | | 0.089 us (ss_hot) | schematic |
| amp_gap_drift (amp_gap.drift_mv), own row | at most 5 mV | 1.55 mV | 1.95 mV (fs) | extracted channel, `signoff sim` at each corner on the final layout (CI run: 1.51 and 1.91 mV before S3B's track end was set by its REFL stub) |
| buffer_sweep_nonlinearity (buffer_sweep.inl_pct), own row | at most 0.1 % | | 0.0089 % (ss_hot) | schematic |
| buffer_sweep_loop_gain (buffer_sweep.loop_gain_db), own row | at least 42 dB | | 60.0 dB (ss_hot) | schematic |
| overload_low_shift (overload.low_shift_mv), own row | at most 1 mV, ff_hot | | 0.287 mV (ff_hot) | extracted channel 0 |
| overload_high_shift (overload.high_shift_mv), own row | at most 1 mV, ff_hot | | 0.436 mV (ff_hot) | extracted channel 0 |
| replay_odd_even (channel_replay.odd_even_mv), drawn channel | within 1 mV | 0.044 mV | -0.191 mV (ff_hot) | extracted channel |
| replay_error (channel_replay.error_mv), drawn channel | within 25 mV | | -19.6 mV (ff_hot) | extracted channel |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | |

The burst replays the four 2 MHz bursts (0.3 V about 0.9 V, a quarter turn apart) with 0.244 mV rms on the even cells and 0.275 mV on the odd ones at tt, channel gains of 0.985 to 0.990 on the extracted channels over the corners, and an aperture delay of 0.18 ns common to the recorder at tt. Channel 0, which has the shortest settling before its sample (DR-11), is compared with channels 1 to 3 below (CI run).

| Corner | Channel 0 (mV rms) | Channels 1 to 3 (mV rms) | Aperture delay (ns) |
|---|---|---|---|
| tt | 0.217 | 0.235 to 0.293 | 0.18 |
| ss_cold | 0.547 | 0.495 to 0.559 | -0.80 |
| ss_hot | 0.441 | 0.339 to 0.369 | -0.86 |
| ff_hot | 0.203 | 0.255 to 0.321 | 0.26 |
| fs | 0.224 | 0.229 to 0.260 | 0.08 |

The pedestal figures are the worst of the eight mismatch samples at tt. The noise estimate is the root sum of kT/C of a 200 fF cell, the summing node's integrated noise with the reset closed, and the replay path's noise at OUT raised by the readout noise gain, which the bench takes from the summing-node capacitance that it measures. Where the table gives no figure at tt, the report of the CI run gave only the worst corner and the range.

### 2.1 Drawn channel

The channel is drawn by `layout/sca_channel.py` with gdstk alone, 816 um by 51.2 um. In the CI run the drawn channel had no DRC error in the kit's KLayout deck or in Magic's rules, matched its schematic in netgen (535 devices and 269 nets), and carried 3,315 fF of extracted wiring. The summing node (REFL) carries 238 fF of wiring, most of it to the ground shields that keep the plate line and the idle top plates off it, so a stored 1.2 V replays 9.3 to 19.6 mV low over tt, ss_cold and ff_hot (11.1 mV at tt on the schematic). The noise bench measures the summing node's whole capacitance in its deck, 363 fF at tt, and takes the readout noise gain from it. The floorplan, matching and extracted wiring are in `doc/layout.rst`, and the plot below is made by `layout/plot.py`.

![sca_channel layout](doc/sca_channel_layout.png)

### 2.2 Crossed corners

Each block's shortest benches were run once outside CI at four crossed corners by `make crossed`: ss at 0 C and 1.62 V with low resistors and capacitors, ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, and ff at 70 C and 1.98 V with high resistors and capacitors. The last run, on the final design with the channel's extracted layout (linearity, amp_loop, amp_gap, wake, noise, bias_startup, buffer_loop and buffer_sweep, eight runs at a time, 20 minutes), met every row at every crossed corner, and its figures are in `doc/crossed_corners.rst`, which `corners/crossed.py` generated. The least margins there were the buffer's loop gain at ff_hot_lv (48.2 dB against 42 dB), the noise estimate at ff_hot_lv (0.558 mV against 0.6 mV, a corner at which the noise row is not locked) and the wake-up time at ss_cold_rclow (1.762 us against 2 us). The readout-gap drift was 1.21 to 1.87 mV.

### 2.3 Simulation cost

The frame benches run on ngspice's Sparse solver without device bypass, with a 100 ns maximum step, 2 ns edges on the readout clock and a pivot threshold of 1e-6. The design failure notes "Frame solver and its accuracy" and "Frame bench run time" give the comparisons and counters behind that choice. The CPU time of each frame run in the CI run on commit 59b2d46 is listed below, from ngspice's own counters, while eight runs shared the eight cores (the overload and droop benches run their frames side by side, so at times more).

| Bench | Circuit | CPU in the CI run, extracted channel |
|---|---|---|
| burst | whole recorder, 139 us | 105.0 min at tt, 100.0 to 103.9 at the other corners |
| wake | whole recorder, 6 us | 15.9 min at tt, 16.9 to 19.1 at the other corners |
| power | whole recorder, 19 us | stopped at its 30-minute time-out |
| linearity | one channel, 139 us | 18.5 min at tt, 17.1 to 17.8 at the other corners |
| capture80 | one channel, 139 us | 21.9 min at tt, 19.6 to 21.4 at the other corners |
| pedestal | one channel, 139 us | 17.8 to 19.6 min a sample |

That CI run took 142 minutes (8,520 s) and failed on the power bench's time-out. The plan's budget of 40 minutes of one core for the burst, 8 for a one-channel frame and 90 for the whole sign-off run is missed by a factor of two or more, and CI must finish within 120 minutes; the miss is listed in `signoff/pending`. The same frames took about a third less CPU on this kind of machine in the previous session's CI run (linearity 12.6 minutes at tt), so the machine's speed varies. Three changes followed that run and were checked with `signoff sim` at tt only: frames end just after their last read (2 % fewer iterations), the wake bench steps at most 10 ns instead of 2 ns (a quarter fewer iterations), and `make test` runs pytest and the drawn channel's sign-off run beside the recorder's. The frame benches' time-outs are now 40 minutes and the power bench's 60. The whole CI was not run again after them.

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
