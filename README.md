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

Every figure below comes from the schematic with estimated wire loads. Nothing is drawn or extracted yet, and no figure comes from a model. The figures were made by `.ci/run` on a clean clone of the configuration as committed, with an empty HOME (the CI run, whose `signoff run` ended SIGNOFF OPEN), except where the Run column names a `signoff sim` of one bench. An earlier `signoff run` without the pivot threshold of section 2.1 gave the same figures to the digits shown, except the burst at ss_cold (0.559 mV against 0.565 mV). The table gives each row's figure at the typical corner (tt, 1.8 V, 27 C) and its worst figure over the corners at which the row is judged.

| Row | Limit | Figure at tt | Worst figure (corner) | Run |
|---|---|---|---|---|
| replay_typical (burst.fit_error_mv) | at most 3.0 mV | 0.290 mV | | CI run |
| replay_corners (burst.fit_error_mv) | at most 6.0 mV | 0.290 mV | 0.844 mV (fs) | CI run |
| nonlinearity (linearity.inl_pct) | at most 1 % | 0.113 % | 0.465 % (fs) | CI run, one channel |
| pedestal_spread (pedestal.spread_mv) | at most 4 mV, 8 mismatch samples | 0.166 mV | | CI run, one channel |
| droop (droop.hold_mv) | at most 15 mV, ff_hot | 1.27 mV | 2.41 mV (ff_hot) | CI run; tt from `signoff sim ... droop --corner tt` |
| wake_up (wake.settle_us) | at most 2 us | 1.669 us | 1.675 us (ss_cold) | CI run |
| noise (noise.total_mv) | at most 0.6 mV | 0.501 mV | 0.519 mV (ss_hot) | CI run, estimate from .noise plus kT/C |
| readout_power (power.readout_mw) | at most 1.6 mW | 0.649 mW | | CI run |
| powerdown_current (power.pd_ua) | at most 1 uA | 0.079 uA | | CI run, CLK at 20 MHz |
| odd_even (pedestal.odd_even_mv), stretch | at most 1 mV, 8 mismatch samples | 0.058 mV | | CI run, one channel |
| capture_80 (capture80.gain), stretch | at least 0.8 | 0.977 | 0.897 (ss_cold) | CI run, one channel |
| amp_stability (amp_loop.phase_margin_deg) | at least 60 deg | 85.8 deg | 82.5 deg (ss_cold) | CI run |
| buffer_stability (buffer_loop.phase_margin_deg) | at least 60 deg | 73.0 deg | 71.3 deg (ff_hot) | CI run |
| bias_startup (bias_startup.start_us) | at most 2 us | 0.060 us | 0.089 us (ss_hot) | CI run |
| amp_gap_drift (amp_gap.drift_mv), the project's own row | at most 5 mV | 0.46 mV | 1.28 mV (ff_hot) | `signoff sim ... amp_gap` at each corner, after the CI run, once the bench took the recorder's wire loads |
| model_agreement, logic_bench, logic_reset, flow rows | | not built | | |

The burst at tt replays the four 2 MHz bursts (0.3 V about 0.9 V, a quarter turn apart) with 0.284 mV rms on the even cells and 0.296 mV on the odd ones, channel gains of 0.976, and an aperture delay of -0.33 ns common to the recorder. Channel 0, which has the shortest settling before its sample, gives 0.287 mV against 0.263 to 0.318 mV for channels 1 to 3. The noise estimate at tt is the root sum of kT/C of a 200 fF cell, the reset noise at the summing node and the replay path's noise at OUT raised by the readout noise gain, each integrated from 10 kHz to 10 GHz.

### 2.1 Simulation cost

The frame benches run on ngspice's Sparse solver without device bypass, with a 100 ns maximum step, 2 ns edges on the readout clock and a pivot threshold of 1e-6. The design failure notes "Frame solver and its accuracy" and "Frame bench run time" give the comparisons and counters behind that choice. The CPU time of each frame run in the CI run is listed below, from ngspice's own counters, while eight runs shared the eight cores.

| Bench | Circuit | CPU at tt |
|---|---|---|
| burst | whole recorder, 139 us | 47.2 min (46.5 to 49.5 min at the other corners) |
| power | whole recorder, 19 us | 10.9 min |
| wake | whole recorder, 6 us | 6.1 min |
| capture80 | one channel, 139 us | 9.9 min |
| linearity | one channel, 139 us | 12.4 min |
| pedestal | one channel, 139 us | 9.0 to 11.7 min a sample |
| droop | one channel, 15 and 165 us | 8.9 min at ff_hot, both runs |

The burst at tt took 118,806 Newton iterations over 32,419 time points on 11,953 equations. The same burst took 37.1 minutes in the earlier full run with about as many iterations (119,033) and more fill-in, so the difference comes from the load on the machine. The plan's budget is 40 minutes of one core for the burst at each corner and 8 minutes for a one-channel frame. On a machine loaded with eight runs the burst exceeds it by up to a quarter and the one-channel frames by up to a half. In the earlier full run, linearity took 7.4 minutes at tt. Each bench's time-out in the configuration is set from these times with room for a loaded machine. The whole `signoff run` took 63.9 minutes on eight cores (65.4 minutes for all of `.ci/run`), against the specification's aim of 30 minutes for CI and the plan's limit of 90.

Rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## 3 Set-up

The project needs the `signoff` sign-off tool, ngspice 45 with XSPICE and d_cosim, Verilator and the sky130A PDK under `$PDK_ROOT`, which the machine image provides, and GNU make. Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

Two commands do all the set-up on a fresh machine. Each first installs the C++ compiler (when it is missing) and NumPy and pytest, and builds the sequencer from source. The first then runs the burst at typical and prints its figures. The second runs the measurement tests, the sequencer's edge test and `signoff run` on the configuration, then prints the pending list.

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
| tests | pytest tests of the measurements and of the sequencer's edges, with their inputs in `tests/cases` |
| doc | the design review table and the notes on design failures |
