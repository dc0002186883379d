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

The channel (sca_channel) is drawn. The recorder's benches simulate a reduced copy of its extracted layout (capacitance only), written by `layout/reduce_extraction.py`: the fingers of each device are one instance, couplings to VDDA and couplings below 1 fF between two nets that a gate drives are moved to VSS, and every coupling into a held or high-impedance net is kept as drawn. The drawn channel's own configuration simulates Magic's extraction as it is. The bias cell, the multiplexer, the buffer and the sequencer's input and output gates are simulated from their schematics with estimated wire loads. No figure comes from a model. The figures were made by `.ci/run` on a clean clone of commit 7f87afa with an empty HOME (the CI run), which took 111 minutes and passed: the drawn channel's configuration ended SIGNOFF PASS and the recorder's SIGNOFF OPEN, every row with a bench met and the open items those of `signoff/pending`. The table gives each row's figure at the typical corner (tt, 1.8 V, 27 C) and its worst figure over the corners at which the row is judged.

| Row | Limit | Figure at tt | Worst figure (corner) | Source |
|---|---|---|---|---|
| replay_typical (burst.fit_error_mv) | at most 3.0 mV | 0.255 mV | | reduced extraction, four channels |
| replay_corners (burst.fit_error_mv) | at most 6.0 mV | 0.255 mV | 0.549 mV (ss_cold) | reduced extraction, four channels |
| nonlinearity (linearity.inl_pct) | at most 1 % | 0.087 % | 0.213 % (ss_cold) | reduced extraction, channel 0 |
| pedestal_spread (pedestal.spread_mv) | at most 4 mV, 8 mismatch samples | 0.204 mV (worst sample) | | reduced extraction, channel 0 |
| odd_even (pedestal.odd_even_mv), stretch | at most 1 mV, 8 mismatch samples | 0.191 mV (worst sample) | | reduced extraction, channel 0 |
| droop (droop.hold_mv) | at most 15 mV, ff_hot | | 2.17 mV (ff_hot) | reduced extraction, channel 0 |
| wake_up (wake.settle_us) | at most 2 us | 1.683 us | 1.684 us (ss_cold) | reduced extraction, four channels |
| noise (noise.total_mv) | at most 0.6 mV | 0.516 mV | 0.537 mV (ss_hot) | reduced extraction, channel 0, estimate from .noise plus kT/C |
| readout_power (power.readout_mw) | at most 1.6 mW | 0.663 mW | | reduced extraction, four channels |
| powerdown_current (power.pd_ua) | at most 1 uA | 0.077 uA | | reduced extraction, four channels, CLK at 20 MHz |
| capture_80 (capture80.gain), stretch | at least 0.8 | 0.988 | 0.825 (ss_cold) | reduced extraction, channel 0 |
| amp_stability (amp_loop.phase_margin_deg) | at least 60 deg | 86.9 deg | 82.9 deg (ss_cold) | schematic amplifier with extracted line loads |
| buffer_stability (buffer_loop.phase_margin_deg) | at least 60 deg | 73.0 deg | 71.3 deg (ff_hot) | schematic |
| bias_startup (bias_startup.start_us) | at most 2 us | 0.060 us | 0.089 us (ss_hot) | schematic |
| amp_gap_drift (amp_gap.drift_mv), own row | at most 5 mV | 1.54 mV | 1.97 mV (fs) | reduced extraction |
| buffer_sweep_nonlinearity (buffer_sweep.inl_pct), own row | at most 0.1 % | 0.0025 % | 0.0089 % (ss_hot) | schematic |
| buffer_sweep_loop_gain (buffer_sweep.loop_gain_db), own row | at least 42 dB | 71.7 dB | 60.0 dB (ss_hot) | schematic |
| overload_low_shift (overload.low_shift_mv), own row | at most 1 mV, ff_hot | | 0.287 mV (ff_hot) | reduced extraction, channel 0 |
| overload_high_shift (overload.high_shift_mv), own row | at most 1 mV, ff_hot | | 0.439 mV (ff_hot) | reduced extraction, channel 0 |
| replay_odd_even (channel_replay.odd_even_mv), drawn channel | within 1 mV | 0.044 mV | -0.191 mV (ff_hot) | Magic's extraction |
| replay_error (channel_replay.error_mv), drawn channel | within 25 mV | -13.8 mV | -19.6 mV (ff_hot) | Magic's extraction |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | |

Against the previous CI run (commit 59b2d46, Magic's extraction in every bench), the reduced netlist moved the nonlinearity at ss_cold from 0.288 to 0.213 % and at tt from 0.076 to 0.087 %, the burst's worst corner from 0.526 to 0.549 mV, and the readout-gap drift at fs from 1.91 to 1.97 mV. The note "Frame bench run time" gives the reduction's error at tt against Magic's extraction.

The burst replays the four 2 MHz bursts (0.3 V about 0.9 V, a quarter turn apart) with 0.242 mV rms on the even cells and 0.267 mV on the odd ones at tt, channel gains of 0.985 to 0.990 over the corners, and an aperture delay of 0.17 ns common to the recorder at tt. Channel 0, which has the shortest settling before its sample (DR-11), is compared with channels 1 to 3 below (CI run).

| Corner | Channel 0 (mV rms) | Channels 1 to 3 (mV rms) | Aperture delay (ns) |
|---|---|---|---|
| tt | 0.236 | 0.245 to 0.274 | 0.17 |
| ss_cold | 0.577 | 0.487 to 0.569 | -0.81 |
| ss_hot | 0.402 | 0.344 to 0.370 | -0.88 |
| ff_hot | 0.189 | 0.261 to 0.311 | 0.23 |
| fs | 0.260 | 0.232 to 0.259 | 0.07 |

The pedestal figures are the worst of the eight mismatch samples at tt. The noise estimate is the root sum of kT/C of a 200 fF cell, the summing node's integrated noise with the reset closed, and the replay path's noise at OUT raised by the readout noise gain, which the bench takes from the summing-node capacitance that it measures. Where the table gives no figure at tt, the report of the CI run gave only the worst corner and the range.

### 2.1 Drawn channel

The channel is drawn by `layout/sca_channel.py` with gdstk alone, 816 um by 51.2 um. In the CI run the drawn channel had no DRC error in the kit's KLayout deck or in Magic's rules, matched its schematic in netgen (535 devices and 269 nets), and carried 3,315 fF of extracted wiring. The summing node (REFL) carries 238 fF of wiring, most of it to the ground shields that keep the plate line and the idle top plates off it, so a stored 1.2 V replays 9.3 to 19.6 mV low over tt, ss_cold and ff_hot (11.1 mV at tt on the schematic). The noise bench measures the summing node's whole capacitance in its deck, 363 fF at tt, and takes the readout noise gain from it. The floorplan, matching and extracted wiring are in `doc/layout.rst`, and the plot below is made by `layout/plot.py`.

![sca_channel layout](doc/sca_channel_layout.png)

### 2.2 Crossed corners

Each block's shortest benches were run once outside CI at four crossed corners by `make crossed`: ss at 0 C and 1.62 V with low resistors and capacitors, ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, and ff at 70 C and 1.98 V with high resistors and capacitors. The last run, after the CI run on commit 7f87afa and with the reduced netlist of the drawn channel (linearity, amp_loop, amp_gap, wake, noise, bias_startup, buffer_loop and buffer_sweep, eight runs at a time, 13 minutes), met every row at every crossed corner, and its figures are in `doc/crossed_corners.rst`, which `corners/crossed.py` generated. The least margins there were the buffer's loop gain at ff_hot_lv (48.2 dB against 42 dB), the noise estimate at ff_hot_lv (0.559 mV against 0.6 mV, a corner at which the noise row is not locked) and the wake-up time at ss_cold_rclow (1.764 us against 2 us). The readout-gap drift was 1.19 to 1.91 mV and the nonlinearity 0.100 to 0.126 %.

### 2.3 Simulation cost

The frame benches run on ngspice's Sparse solver without device bypass, with a 100 ns maximum step, 2 ns edges on the readout clock and a pivot threshold of 1e-6, and they simulate the reduced netlist of the drawn channel. The design failure notes "Frame solver and its accuracy" and "Frame bench run time" give the comparisons and counters behind these choices. The CPU time of each frame run in the CI run on commit 7f87afa is listed below, from ngspice's own counters, while eight runs shared the eight cores (the overload and droop benches run their frames side by side, so at times more).

| Bench | Circuit | CPU in the CI run |
|---|---|---|
| burst | whole recorder, 135 us | 88.0 min at tt, 84.2 to 88.4 at the other corners |
| wake | whole recorder, 6 us | 9.5 min at tt, 9.0 to 9.7 at the other corners |
| power | whole recorder, 19 us | 23.6 min at tt |
| linearity | one channel, 135 us | 16.2 min at tt, 15.2 to 17.2 at the other corners |
| capture80 | one channel, 135 us | 16.4 min at tt, 15.9 to 16.6 at the other corners |
| pedestal | one channel, 135 us | 15.5 to 17.4 min a sample |
| overload | one channel, three frames side by side | 13.4 min a frame |
| droop | one channel, 15 and 165 us side by side | 4.0 and 13.2 min |

The CI run took 111 minutes (6,676 s), of which the recorder's sign-off run took 111 minutes with pytest and the drawn channel's sign-off run beside it. Against the previous CI run on commit 59b2d46 (Magic's extraction, 2 ns wake step), the burst took 16 % less CPU, the one-channel frames 7 to 25 % less and the wake bench 45 % less. The plan's budgets of 40 minutes of one core for the burst, 8 for a one-channel frame and 90 for the whole sign-off run are still missed, and the specification aims at 30 minutes for CI; the miss is listed in `signoff/pending`. With 111 minutes against the 120 in which CI must finish, a slower machine can still run out of time.

Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the `signoff` sign-off tool, ngspice 45 with XSPICE and d_cosim, Verilator, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, which the machine image provides, and GNU make. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. Each first installs the C++ compiler (when it is missing), NumPy, pytest and gdstk, builds the sequencer from source, draws the channel (`make layout`), extracts it with `signoff extract` and writes the reduced netlist that the recorder's benches simulate. The first then runs the burst at typical and prints its figures. The second runs the measurement tests and the sequencer's edge test, then `signoff run` on the drawn channel's configuration and on the recorder's, and prints the pending list.

```
make burst
make test
```

`make sim BENCH=NAME CORNER=ss_cold` runs any other bench at any corner. `make crossed` runs each block's short benches outside CI at the crossed corners of `corners/crossed.toml` in one `signoff sim` call and keeps its whole print, misses included, in `doc/crossed_corners.rst`. `make tables` rebuilds the gm/ID and delay tables in `tables/`, which are generated by `tables/gmid.py` and committed.

## 4 Pins

The recorder's pins are listed below.

| Pin | Type | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog and logic supplies, 1.62 to 1.98 V |
| VIN0 to VIN3 | analog in | channel inputs, 0.6 to 1.2 V |
| VREF | analog in | reference, 0.65 V, cell level and amplifier common mode |
| VTEST | analog in | tester-forced level, captured through ST when TEST is high |
| OUT | analog out | replayed samples into 5 pF |
| CLK | digital in | 20 MHz in capture and wake-up, 2 MHz at 45 to 55 % duty in readout (two periods a sample, both edges used); may stop while HOLD is high |
| PD, RSTN, TRIG, READ, TEST | digital in | power-down, reset, capture start, readout start, test select; TRIG and READ stay high for one period of the clock in use plus 100 ns or more |
| VALID, BUSY, HOLD | digital out | ADC strobe, frame in progress, capture held |

## 5 Operation

PD high holds the analog off. When PD falls the bias starts and the amplifiers sit in reset. The sequencer clears the array for 17 CLK periods, with every cell on and both lines at VREF for 14 of them, and arms with the input switch tracking. TRIG starts capture five CLK edges after it is sampled. Each cell samples on the falling edge of its phase, even cells on the high phase of CLK and odd cells on the low phase, and each cell driver latches its select while its phase is low. Half a period after cell 31 samples, the steering switches open and HOLD rises. The host then changes CLK to 2 MHz and raises READ, and the first readout event comes on the falling edge after the second rising edge that follows the one that first samples READ high (1.25 us at 2 MHz).

Readout takes two CLK periods a sample, 128 us in all, and the sequencer acts on both edges, so its events fall on a 250 ns grid. The ADC samples OUT on the rising CLK edge while VALID is high. The events of one cell period are listed below in 250 ns steps, step 0 being the rising edge on which the ADC samples channel 3 of the previous cell. No readout transition lies within 225 ns of an ADC edge at 45 to 55 % duty.

| Step | Edge | Event |
|---|---|---|
| 0 | rise | ADC samples channel 3 of cell k-1 |
| 1 | fall | RDW falls and RST rises in every channel, SEL moves to cell k, the multiplexer selects channel 0, VALID falls |
| 2 | rise | RST falls and RDW rises in every channel, so each releases its reset and connects cell k |
| 3 | fall | VALID rises |
| 4, 8, 12 | rise | ADC samples channels 0, 1, 2 |
| 5, 9, 13 | fall | multiplexer to channels 1, 2, 3, VALID falls and rises again two steps later |

Inside each channel the read window passes two slow inverters (1.1 to 1.9 ns over the corners) before it meets CLR in the write gate. A cell therefore connects 1.9 ns or more after the reset switch has opened, and on the falling edge the select latches open only after SEL has moved. The logic moves on 9 of the 16 edges of a cell period. The sequencer takes the number of channels as a parameter. The recorder's build has four, and the channel's own benches use a build with one, whose cell period is the four steps 0 to 3 with channel 0 alone.

## 6 Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, and the recorder top `gigue_echo.sp` that the benches include |
| logic | the sequencer in SystemVerilog and its Verilator builds for d_cosim, with four channels for the recorder and one for the channel's own benches |
| benches | ngspice decks, one a bench of the configuration |
| measure | the post scripts that turn waveforms into figures |
| tables | gm/ID and delay tables with their generator |
| signoff | the configuration, the locked limits and the pending list |
| corners | the crossed corners, run outside CI by `make crossed` |
| layout | the gdstk script that draws sca_channel, the script that plots it, and the script that reduces its extraction for the recorder's benches |
| tests | pytest tests of the measurements and of the sequencer's edges, with their inputs and the planted faults' patches in `tests/cases` |
| doc | the design review table, the channel's layout, the crossed-corner results and the notes on design failures |
