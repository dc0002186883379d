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

The channel (sca_channel) is drawn. The recorder's benches simulate a reduced copy of its extracted layout (capacitance only), written by `layout/reduce_extraction.py`: the fingers of each device are one instance (split at the models' 100 um), a device whose drain and source are one net keeps its own junctions, couplings to VDDA and couplings below 1 fF between two nets that a gate drives are moved to VSS, and every coupling into a held or high-impedance net is kept as drawn. The drawn channel's own configuration simulates Magic's extraction as it is. The bias cell, the multiplexer, the buffer and the sequencer's input and output gates are simulated from their schematics with estimated wire loads. No figure comes from a model. The figures were made by `.ci/run` on a clean clone of commit 2df540a with an empty HOME (the CI run), which took 37 minutes (2,194 s) and passed: the drawn channel's configuration ended SIGNOFF PASS and the recorder's SIGNOFF OPEN, with every open item one of `signoff/pending`. The table gives each row's figure at the typical corner (tt, 1.8 V, 27 C) and its worst figure over the corners at which the row is judged.

| Row | Limit | Figure at tt | Worst figure (corner) | Source |
|---|---|---|---|---|
| replay_typical (burst.fit_error_mv) | at most 3.0 mV | 0.340 mV | | reduced extraction, four channels |
| replay_corners (burst.fit_error_mv) | at most 6.0 mV | 0.340 mV | 0.708 mV (ss_cold) | reduced extraction, four channels |
| nonlinearity (linearity.inl_pct) | at most 1 % | 0.081 % | 0.120 % (ff_hot) | reduced extraction, channel 0 |
| pedestal_spread (pedestal.spread_mv) | at most 4 mV, 8 mismatch samples | 0.097 mV (worst sample) | | reduced extraction, channel 0 |
| odd_even (pedestal.odd_even_mv), stretch | at most 1 mV, 8 mismatch samples | 0.067 mV (worst sample) | | reduced extraction, channel 0 |
| droop (droop.hold_mv) | at most 15 mV, ff_hot | | 2.27 mV (ff_hot) | reduced extraction, channel 0 |
| wake_up (wake.settle_us) | at most 2 us | 0.923 us | 0.924 us (ss_cold) | reduced extraction, four channels |
| noise (noise.total_mv) | at most 0.6 mV | 0.400 mV | 0.396 mV at ss_hot | reduced extraction, channel 0, estimate from .noise plus kT/C |
| readout_power (power.readout_mw) | at most 1.6 mW | 0.652 mW | | reduced extraction, four channels |
| powerdown_current (power.pd_ua) | at most 1 uA | 0.090 uA | | reduced extraction, four channels, CLK at 20 MHz |
| capture_80 (capture80.gain), stretch | at least 0.8 | 0.987 | 0.808 (ss_cold) | reduced extraction, channel 0 |
| amp_stability (amp_loop.phase_margin_deg) | at least 60 deg | 80.9 deg | 78.5 deg (ss_cold) | schematic amplifier with extracted line loads |
| buffer_stability (buffer_loop.phase_margin_deg) | at least 60 deg | 73.0 deg | 71.3 deg (ff_hot) | schematic |
| bias_startup (bias_startup.start_us) | at most 2 us | 0.061 us | 0.090 us (ss_hot) | schematic |
| amp_gap_drift (amp_gap.drift_mv), own row | at most 5 mV | 1.03 mV | 1.14 mV (ss_cold) | reduced extraction |
| clear_settle (clear.settle_ns), own row | at most 350 ns | 68 ns | 243 ns (ss_hot) | reduced extraction |
| buffer_sweep_nonlinearity (buffer_sweep.inl_pct), own row | at most 0.1 % | 0.0025 % | 0.0089 % (ss_hot) | schematic |
| buffer_sweep_loop_gain (buffer_sweep.loop_gain_db), own row | at least 42 dB | 71.7 dB | 60.0 dB (ss_hot) | schematic |
| held_level_nonlinearity (held_levels.inl_pct), own row | at most 1 % | 0.091 % | 0.112 % (ff_hot) | reduced extraction, channel 0 |
| held_level_nonlinearity_low_supply (held_levels.inl_pct), own row | at most 1 %, ff and fs at 70 C and 1.62 V | | 0.119 % (fs) | reduced extraction, channel 0 |
| overload_low_shift (overload.low_shift_mv), own row | at most 1 mV, tt, ss_hot, ff_hot | 0.244 mV | 0.382 mV (ff_hot) | reduced extraction, channels 0 and 1 |
| overload_high_shift (overload.high_shift_mv), own row | at most 1 mV, tt, ss_hot, ff_hot | 0.352 mV | 0.482 mV (ff_hot) | reduced extraction, channels 0 and 1 |
| overload_other_shift (overload.other_shift_mv), own row | at most 1 mV, tt, ss_hot, ff_hot | 0.069 mV | 0.130 mV (ss_hot) | reduced extraction, channels 0 and 1 |
| replay_odd_even (channel_replay.odd_even_mv), drawn channel | within 1 mV | -0.488 mV | -0.488 mV (tt) | Magic's extraction |
| replay_error (channel_replay.error_mv), drawn channel | within 25 mV | -15.4 mV | -22.4 mV (ff_hot) | Magic's extraction |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | |

In the rows overload_low_shift and overload_high_shift, a cell sampled from 5 ns before the input leaves its range to 25 ns after it returns counts as inside the overload and is not held to these rows.

The channel's upper plate-line limit was redesigned on commit 86749b5 (note "Upper plate-line limit conducting in range at 1.62 V"). Earlier CI runs, of the channel before that change, passed in 35 to 39 minutes (commits 182b522, 117722a and 7ab5e7d). The first `.ci/run` of 86749b5 failed after 2,374 s: the held-level bench ran its six frames at once at each of its seven corners, and the kernel killed ngspice runs when the 24 GB machine ran out of memory (note "Held-level frames ran the CI machine out of memory"). Commit 9052cc8 runs those frames one at a time.

The noise row is met with margin after the channel's redesign (section 2.1). The burst's error and the nonlinearity rose with the redesign, from 0.272 to 0.364 mV and from 0.046 to 0.098 % at tt (CI runs on commits 93cf70c and 182b522), both far inside their rows, and are 0.340 mV and 0.081 % in the CI run. Runs with single changes undone point to the summing node's new route (note "Capacitance of the summing node"). The pedestal bench runs a normal frame beside each TEST frame. With both plate-line clamps gated by the capture window, the normal frame's mean pedestal lies within 0.019 mV of the TEST frame's in all eight mismatch samples (`pedestal.test_offset_mv`, printed without a row), so a correction table written from TEST frames holds for normal frames.

The burst replays the four 2 MHz bursts (0.3 V about 0.9 V, a quarter turn apart) with 0.328 mV rms on the even cells and 0.352 mV on the odd ones at tt, channel gains of 0.982 to 0.990 over the corners, and an aperture delay of 0.02 ns common to the recorder at tt. Channel 0, which has the shortest settling before its sample (DR-11), is compared with channels 1 to 3 below (CI run).

| Corner | Channel 0 (mV rms) | Channels 1 to 3 (mV rms) | Aperture delay (ns) |
|---|---|---|---|
| tt | 0.314 | 0.317 to 0.382 | 0.02 |
| ss_cold | 0.722 | 0.664 to 0.721 | -1.06 |
| ss_hot | 0.458 | 0.431 to 0.526 | -1.13 |
| ff_hot | 0.367 | 0.310 to 0.373 | 0.14 |
| fs | 0.284 | 0.271 to 0.347 | -0.09 |

The pedestal figures are the worst of the eight mismatch samples at tt. Where the table gives no figure at tt, the row is judged at one other corner alone.

### 2.1 Noise estimate and budget

The noise bench simulates channel 0 with its multiplexer and buffer on the reduced extraction. When S3 opens, the summing node's noise is frozen as charge on its capacitance Cp, and when the cell C connects, that charge reaches OUT multiplied by Cp/C, while the amplifier's noise in readout is raised by 1 + Cp/C. The bench measures Cp and C at the corner, takes the reset term from a .noise of the summing node with S3 closed and the readout term from a direct .noise of the readout configuration (cell 0 in the feedback path, S3 open, OUT through the multiplexer and buffer), integrates both from 1 Hz to 10 GHz, and takes off the low-frequency part that the reset and the sample share, for the channel's own generators alone, with channel 3's 3.5 us from reset release to sample. The budget aims at 0.43 mV at tt. The terms of the CI run are listed below, in uV rms at OUT, with the first estimate counted whole (CI run on commit 93cf70c) beside them.

| Term | Budget | tt | ss_hot | tt before the redesign |
|---|---|---|---|---|
| summing-node capacitance Cp / cell C (fF) | | 257 / 231 | 265 / 262 | 362 / 231 |
| kT/C of the cell | 134 | 134 | 134 | 134 |
| reset noise at the summing node | | 217 | 229 | 264 |
| reset noise at OUT, times Cp/C | 250 | 241 | 232 | 414 |
| readout path, direct .noise | 320 | 300 | 301 | 503 |
| low band shared by reset and sample, removed | 90 | 76 | 73 | 265 |
| total | 420 | 400 | 396 | 610 |

Three changes took the estimate from 0.610 to 0.403 mV at tt, each measured by the noise bench (`signoff sim`, reduced extraction, the sinks altered in the netlist and the schematic alike until they were drawn). The folding sinks of the channel amplifier, whose flicker and gm had given more than half of both terms, went from 3 um by 1 um to 4 um by 4 um (0.474 mV). The reducer stopped counting REFL's junctions twice (NR-5, Cp 362 to 336 fF, 0.459 mV). REFL moved to metal 2 at minimum width, clear of its ground lines (Cp 257 fF, 0.403 mV). The CI run, with the upper plate-line limit redesigned since, gives 0.400 mV. The attempts are in the notes "Output noise set by the amplifier's folding sinks" and "Capacitance of the summing node". The cell stays at the specification's 200 fF. At the crossed corners the estimate is at most 0.472 mV (section 2.3).

### 2.2 Drawn channel

The channel is drawn by `layout/sca_channel.py` with gdstk alone, 898 um by 50.2 um. In the CI run the drawn channel had no DRC error in the kit's KLayout deck or in Magic's rules, matched its schematic in netgen (515 devices and 48 ports), and carried 3,566 fF of extracted wiring. A dummy tile with the transistors of a cell, all tied off, stands under the dummy capacitor beyond each end cell. The summing node (REFL) runs on metal 2 at minimum width, clear of its ground lines, with one contact a switch column, and carries 159 fF of wiring against 238 fF on metal 1 before (note "Capacitance of the summing node"). A stored 1.2 V replays 10.1 to 22.4 mV low over tt, ss_cold and ff_hot (CI run, Magic's extraction). The phase lines' drivers and the NOR stage before them are three times the first size, so PHE and PHO fall in 0.31 and 0.33 ns at tt (0.53 ns before), measured on a copy of channel_replay's deck on Magic's extraction that saves the phase lines. The plate-line clamp's pull-up is 192 um wide in 48 fingers, and every path of its overload current is drawn to the kit's current-density limits. The read window passes two slow inverters in the channel before it meets CLR in the write gate, so a cell connects 1.9 to 3.6 ns after S3 has opened (amp_gap bench, `connect_margin_ns`, CI run), and the next cell's enable moves 0.72 mV at tt and at most 1.05 mV (ss_cold) while its latch takes the new SEL (`enable_glitch_v`, CI run). The floorplan, matching and extracted wiring are in `doc/layout.rst`, and the plot below is made by `layout/plot.py`.

![sca_channel layout](doc/sca_channel_layout.png)

### 2.3 Crossed corners

Each block's shortest benches and the held-level bench were run once outside CI at four crossed corners by `make crossed`: ss at 0 C and 1.62 V with low resistors and capacitors, ss at 0 C and 1.98 V, ff at 70 C and 1.62 V, and ff at 70 C and 1.98 V with high resistors and capacitors. The last run, on the reduced extraction of the channel with its upper plate-line limit referenced to 2 VREF, with the other blocks' schematics (linearity, held_levels, amp_loop, amp_gap, wake, noise, bias_startup, buffer_loop and buffer_sweep, two runs at a time, 17 minutes), is kept in `doc/crossed_corners.rst`. Every row was met at every crossed corner. With the input held at each of six levels from 0.6 to 1.2 V through capture, the nonlinearity of cells 0 and 1 was 0.011 to 0.165 % (0.102 % at ff_hot_lv), and 0.040 to 0.154 % with each crossed corner's transistors, resistors and capacitors at 1.62 V and 70 C. The held-level rows also run in CI, at every corner and at ff and fs at 70 C and 1.62 V, the crossings where the first upper limit conducted inside the input range (note "Upper plate-line limit conducting in range at 1.62 V"). The noise estimate was 0.353 to 0.472 mV, the highest at ff_hot_lv, where the cell is 202 fF (0.694 mV before the redesign). The ramp's nonlinearity was 0.054 to 0.238 %, the readout-gap drift 0.84 to 1.31 mV, the wake-up time 0.913 to 0.968 us, and the least margins of the other rows were the buffer's loop gain at ff_hot_lv (48.2 dB against 42 dB) and the amplifier's phase margin at ss_cold_rclow (76.3 deg against 60).

### 2.4 Simulation cost

The frame benches run on ngspice's Sparse solver without device bypass, with a 100 ns maximum step, 2 ns edges on the readout clock and a pivot threshold of 1e-6, and they simulate the reduced netlist of the drawn channel. The readout runs on a 2 MHz clock with the sequencer acting on both edges, and the channel's own benches use a one-channel build of the sequencer, so they read 32 samples in 32 us. The design failure notes "Frame solver and its accuracy" and "Frame bench run time" give the comparisons and counters behind these choices. In the readout the whole recorder takes 99 accepted time points a simulated microsecond at tt (note "Frame bench run time"), against 189 on the 4 MHz readout of commit b19dcb8 and the plan's budget of 110. The time of each frame run in the CI run is listed below, from ngspice's own counter of the run's time with one thread a run, while more runs than cores shared the eight cores.

| Bench | Circuit | Time in the CI run |
|---|---|---|
| burst | whole recorder, 132 us | 23.4 min at tt, 23.5 to 24.8 at the other corners |
| wake | whole recorder, 4 us | 3.2 min at tt, 2.8 to 3.1 at the other corners |
| power | whole recorder, 18.6 us | 8.4 min at tt |
| linearity | one channel, 36 us | 1.9 min at tt, 1.8 to 2.3 at the other corners |
| capture80 | one channel, 35 us | 2.1 min at tt, 1.8 to 2.1 at the other corners |
| pedestal | one channel, a TEST and a normal frame side by side | 2.4 to 3.7 min a frame |
| overload | channels 0 and 1, three frames side by side | 6.0 to 6.5 min a frame at tt, 3.9 to 4.2 at ss_hot and ff_hot |
| droop | one channel, 6 and 156 us side by side | 1.1 and 1.3 min |
| held_levels | one channel, six frames of 6 us one after another | 0.9 to 1.5 min a frame, 6.5 to 7.4 min a corner |

The CI run took 37 minutes (2,194 s) against the specification's aim of 30 minutes and the plan's budget of 60, and the burst, the longest run, took at most 25 minutes of one core against its budget of 50. The overload bench now runs a second channel at three corners and the pedestal bench two frames a sample, which added about 8 minutes to the 30 of the CI run on commit 93cf70c. On commit 7f87afa, with the 4 MHz readout, CI took 111 minutes and the burst 84 to 88 minutes a corner.

Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the `signoff` sign-off tool, ngspice 45 with XSPICE and d_cosim, Verilator, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`, which the machine image provides, and GNU make. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. Each first installs the C++ compiler (when it is missing), NumPy, pytest and gdstk, builds the sequencer from source in its two Verilator builds (four channels and one), draws the channel (`make layout`), extracts it with `signoff extract` and writes the reduced netlist that the recorder's benches simulate. The first then runs the burst at typical and prints its figures. The second runs the measurement tests and the sequencer's edge test, then `signoff run` on the drawn channel's configuration and on the recorder's, and prints the pending list.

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
