Design review of gigue-echo
===========================

1 Findings on the plan
----------------------

The plan was reviewed before design work by reviewers who had not written it.
Their findings are listed below with the fix adopted and the test or run that
covers each one. A finding whose test belongs to work not yet built names
that work and stands in the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - In readout a phase line that follows CLK turns an even cell on during
       the reset half-period and opens an odd cell at every ADC edge, so 64
       of 128 samples read as VREF.
     - fatal
     - In readout both phase lines of a channel follow its read window, so
       EN = SEL AND RDW[c]. SEL moves only while every read window is low.
     - Burst bench, even and odd cells reported apart (even_mv, odd_mv).
   * - DR-2
     - Capture running straight into readout forces the host to change CLK
       on one exact edge, and a runt pulse can advance the token registers.
     - serious
     - The sequencer holds after capture (HOLD high). The host changes CLK
       and then raises READ.
     - Burst bench changes CLK from 20 MHz to 2 MHz during HOLD. The logic
       bench (READ before and after the change, TRIG in readout) is pending.
   * - DR-3
     - Cell 31 samples on the edge on which S1 and S2 open, so the winner
       flips between corners and cell 31 takes a pedestal of its own.
     - serious
     - S1 and S2 open at F(16), half a period after cell 31 samples at R(16).
     - Pedestal bench prints the end cells' distance from the channel mean
       (end_cells_mv).
   * - DR-4
     - The ADC samples channel 3 on the edge that starts the next reset and
       moves the multiplexer, so 32 of 128 samples are corrupted.
     - serious
     - Every readout transition lies 225 ns or more (half a 2 MHz period at
       45 % duty) from the ADC's sampling edge, with per-channel resets and
       read windows.
     - Burst bench reads OUT 20 ns after each sampling edge.
   * - DR-5
     - A cell holding 1.2 V while VIN undershoots to 0.2 V goes below ground
       and leaks, and an overload to 0 V wipes earlier samples.
     - serious
     - A plate-line clamp, on in capture only, trips near 0.55 V against a
       replica referred to VREF and sources up to 4 mA into the plate line.
       It stays off over 0.6 to 1.2 V.
     - Overload bench at ff_hot: VIN at 0 V for 100 ns mid-capture, every
       other sample against a reference frame (overload_low_shift). The
       plate line is held at 0.30 V at ss_cold, below the plan's 0.4 V
       (pending).
   * - DR-6
     - The tracking lag is a delay in quadrature with the signal, which a
       gain and offset fit leaves in the error.
     - serious
     - The burst figure fits one aperture delay common to the recorder.
       Signal-dependent delay and skew are budgeted apart.
     - Burst bench (aperture_ns, per-channel errors). Model bench (pending).
   * - DR-7
     - A single low-threshold pair cannot follow 0.55 to 1.25 V at 1.62 V, 0 C.
     - fatal
     - out_buffer has one native nfet_03v3_nvt pair in a folded-cascode
       first stage.
     - Buffer bench at both ends of the input range (buffer_loop). The
       buffer sweep bench (buffer_sweep) drives the input over 0.55 to
       1.25 V and prints the nonlinearity and the loop gain at both ends.
   * - DR-8
     - The clock splitter runs from CLK in power-down and draws about 36 uA.
     - serious
     - The clock gate is the first stage on CLK and passes it only while CAP
       is high and PD low.
     - Power bench takes power-down current with CLK at 20 MHz (pd_ua).
   * - DR-9
     - One TEST frame at each of two levels leaves about 0.43 mV rms on each
       pedestal.
     - serious
     - 64 frames at each level, pedestal referred to VREF.
     - pytest of the tester procedure on model frames (pending).
   * - DR-10
     - The whole-recorder transient was costed too low, and a deck without a
       maximum step runs for hours.
     - serious
     - Every transient sets its maximum step. The burst run time is measured
       and the budget revised from it.
     - Burst run time in the README's results.
   * - DR-11
     - The amplifier and buffer in cascade leave about 1 mV at channel 0's
       sampling edge.
     - minor
     - Channel 0 has 625 ns. Each stage settles with a time constant of
       40 ns or less.
     - Burst bench, channel 0 against channels 1 to 3 (error_ch0_mv).
   * - DR-12
     - Reset noise counted as kT/C of the summing node alone.
     - minor
     - Noise budget raised to 430 uV at tt and 460 uV at ss_hot. This line
       still added the frozen reset noise at weight 1, which NR-1 corrects.
     - Noise bench on the extracted channel. The summing-node capacitance
       (cp_ff) and the cell's capacitance at the corner (cell_ff) are
       measured in the deck, and the reset term is the summing node's
       integrated noise with the reset closed, weighted by Cp/C (NR-1).

2 Findings of the second review
-------------------------------

A second reading of the plan found the cases below. Each was checked against
the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A SEL that shifts on its own phase's opening edge keeps its cell
       enabled until the logic responds, so the cell is reconnected for a
       few nanoseconds after it sampled.
     - serious
     - Each cell driver latches SEL while its phase is low. The even register
       shifts on the falling edge and the odd one on the rising edge, so each
       token arrives while its latch is open.
     - Burst bench, even and odd cells reported apart.
   * - R2-2
     - A dead or swapped channel passes a fit of gain and offset, and a small
       burst hides compression.
     - serious
     - The burst measurement fails on a channel gain outside 0.9 to 1.05.
       The bursts span 0.6 to 1.2 V and stand a quarter turn apart.
     - pytest cases of a dead, a swapped and an inverted channel.
   * - R2-3
     - An input above range stores a level that takes its node below ground
       in hold and disturbs other samples.
     - serious
     - Limit the plate line from above during capture only, at 2 VREF
       plus a margin: it turns on at inputs of 1.22 to 1.31 V over every
       crossing of supply, temperature and transistor corner (DC,
       schematic) and holds an overload near 1.3 V.
     - Overload bench at tt, ss_hot and ff_hot with VIN at VDDA for 100 ns
       mid-capture (overload_high_shift, and overload_other_shift for
       channel 1); held-level bench at every corner and at ff and fs, 70 C,
       1.62 V (held_level_nonlinearity rows).
   * - R2-4
     - The channel's extracted rows sit in a configuration that judges the
       schematic, so a faulty layout would pass.
     - serious
     - sca_channel is drawn. Its [[cell]] in the recorder's configuration
       carries the layout, so the nonlinearity, droop, pedestal and replay
       rows are judged on the extracted channel. A configuration of kind
       analog holds the drawn channel with its DRC, LVS and its own replay
       rows.
     - Every sign-off run of both configurations; the planted layout fault.

3 Findings of the review of the first landing
---------------------------------------------

The first landing was reviewed on its own runs and on copies of its benches.
The findings below were each fixed or given a run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - Under KLU the frame benches took 17 to 31 Newton iterations a time
       point and a held top plate drifted by 74 mV at tt. The 1.14 %
       nonlinearity at ff_hot was this artefact.
     - serious
     - Every transient of the recorder runs on Sparse. Device bypass is off,
       because it moved OUT by up to 0.87 mV against a reference at
       reltol 1e-4.
     - Comparison runs of one one-channel frame in the note "Frame solver
       and its accuracy".
   * - RV-2
     - The whole-recorder burst took about an hour of one core, against a
       budget of 15 minutes, and the frame benches ended at their time-outs.
     - serious
     - A 100 ns maximum step and 2 ns readout clock edges, measured with
       ngspice's counters. Each bench's time-out is set from its measured
       run time. On the extracted channel the budgets are missed: moving
       coupling capacitors to ground and a readout clock without breakpoints
       were tried and not kept, and the miss is listed in signoff/pending.
     - The note "Frame bench run time"; the per-bench CPU and the whole
       sign-off run time in the README.
   * - RV-3
     - The droop runs ended before their last strobe, and the long-hold run
       after ``reset`` was a different frame from the short one.
     - serious
     - The droop bench runs one deck twice, each in a fresh ngspice, with
       nothing but the hold changed. The measurement refuses runs that
       disagree before the read or end before their last strobe.
     - Droop bench at ff_hot; pytest cases of a cut run and of two frames
       that disagree.
   * - RV-4
     - The wake-up measurement passed a recorder that never wakes, and the
       figure was set by a 58 mV glitch on OUT at the end of the clear.
     - serious
     - The final level is held to VREF, and a stuck or unsettled output
       fails. S2 now opens after the cells at the end of the clear, and the
       bench fails a sequencer that never arms.
     - Wake bench at every corner; pytest cases of stuck and starved outputs;
       the note "Output glitch at the end of the clear".
   * - RV-5
     - The pedestal, droop and linearity measurements passed a dead or an
       inverted channel.
     - serious
     - One shared check holds each channel's gain within 0.9 to 1.05, or its
       replayed level near its input.
     - pytest cases of a dead and an inverted channel for each measurement.
   * - RV-6
     - The pending list held one row over every row of the specification, so
       no missed row could fail CI.
     - serious
     - The pending list names each unmet row on its own.
     - signoff run in CI.
   * - RV-7
     - The one-channel frame, the noise bench, the amplifier bench and the
       start-up bench copied the recorder's wiring or its sizes.
     - minor
     - The recorder's shared part is one subcircuit that the top and the
       one-channel frame instantiate. The amplifier and start-up benches
       instantiate the channel's and the blocks' own subcircuits.
     - Flattened netlists of the whole recorder compared before and after;
       the note "Benches behind the recorder's wiring".
   * - RV-8
     - The amplifier bench connected the cell 2 ns after the reset opened,
       while readout leaves the amplifier open loop for 125 ns. The output
       drifted by 10 to 25 mV in that gap.
     - serious
     - S3 is its nfet and a half-size dummy alone. The drift is 1.3 mV or
       less at every corner on the schematic. On the first drawn channel the
       wiring of RST and S3B coupled unequally into REFL and the drift was
       15 to 27 mV; the gate lines now run below REFL's track with their
       couplings trimmed to 0.74 and 0.73 fF, and the extracted channel
       drifts by 1.49 to 1.95 mV (signoff sim at each corner).
     - amp_gap bench at every corner on the extracted channel; the notes
       "Reset switch pfet charge in the readout gap" and "Readout-gap drift
       on the drawn channel".

4 Findings of the review of the drawn channel and the readout change
--------------------------------------------------------------------

The drawn channel's netlists, benches and extraction were read, and the
change of the readout to a 2 MHz clock was worked through before it was
built. The findings below were fixed or given a run. NR-3 to NR-6 were
taken with the noise redesign that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - NR-1
     - The noise estimate added the summing node's reset noise at weight 1.
       Frozen on Cp when S3 opens, it reaches OUT multiplied by Cp/C.
     - serious
     - The reset term is weighted by Cp over the cell's capacitance at the
       corner, both measured in the deck.
     - Noise bench at tt and ss_hot, each term printed (reset_refl_uv,
       reset_uv, cp_ff, cell_ff).
   * - NR-2
     - The readout noise was scaled from the reset configuration and
       integrated from 10 kHz only.
     - serious
     - A direct .noise of the readout configuration (cell 0 in feedback,
       reset open), integrated from 1 Hz to 10 GHz. The low-frequency part
       that the reset and the sample share is taken off through its
       transfer, for the channel's own generators only.
     - Noise bench (readout_uv, correlated_uv); pytest of the integration
       in tests/test_noise.py.
   * - NR-3
     - The overload rows run at ff_hot only, while the clamp holds the
       plate line lowest at ss.
     - minor
     - Overload rows at tt, ss_hot and ff_hot. They missed at ss_hot
       (2.48 mV), so the clamp's pull-up is three times wider and holds the
       plate line at 0.50 V there (note "Input overload to 0 V moved a later
       sample at ss_hot"). Channel 1 runs beside channel 0 on the shared
       VREF.
     - Overload bench, rows overload_low_shift, overload_high_shift and
       overload_other_shift at tt, ss_hot and ff_hot in CI (0.12 to 0.49 mV
       in the CI run on commit 182b522).
   * - NR-4
     - Both clamps are off in TEST frames but source 1 uA into VREF in
       normal capture, so the correction table carries an offset.
     - serious
     - Both clamps are gated by TRK, the capture window of S1 and ST alike.
     - Pedestal bench, a normal frame beside each TEST frame
       (test_offset_mv, printed, no row; within 0.014 mV over eight
       mismatch samples in the CI run on commit 182b522); note "TEST frames
       miss the clamp's offset".
   * - NR-5
     - The extraction gives S3's dummy the sum of every n-diffusion area on
       REFL, so REFL's junctions are counted twice.
     - minor
     - The reducer gives a device whose drain and source are one net the
       smaller of its two areas, its own. Cp fell from 362 to 336 fF at tt
       (noise bench, signoff sim).
     - pytest of the reducer (tests/test_reduce_extraction.py); noise bench
       (cp_ff).
   * - NR-6
     - The droop and pedestal benches hold their input through readout, so
       a channel that replays its live input passes.
     - minor
     - Each input moves to another level after capture, and the
       measurement refuses a replay that follows the later level.
     - Droop and pedestal benches in CI; pytest cases of a channel that
       replays its live input.
   * - AR-1
     - The first budget of the readout change (burst within 45 minutes a
       corner) could not hold, and the 150 us droop hold with the clock
       running cost 8 minutes.
     - serious
     - Readout on a 2 MHz clock with the logic on 9 of the 16 edges of a
       cell period. Benches trigger as soon as the sequencer arms and change
       the clock when the capture ends. The droop bench stops CLK through
       its added hold.
     - The note "Frame bench run time" (counters before and after); the CI
       time in the README.
   * - AR-2
     - READ is sampled on rising CLK edges only, so a 400 ns READ at 2 MHz
       can fall between two edges and readout never starts.
     - serious
     - TRIG and READ stay high for one period of the clock in use plus
       100 ns. The benches hold READ for 700 ns.
     - Sequencer edge test: a 600 ns READ rising in the high and in the low
       phase of CLK, for both builds; every frame bench.
   * - AR-3
     - The 250 ns rule holds only at 50 % duty. At 45 % the multiplexer
       moves 225 ns after the ADC edge.
     - minor
     - The readout clock runs at 45 to 55 % duty, and the rule is 225 ns at
       that duty.
     - Pin table; sequencer edge test at 45 % and 55 %; one burst run at
       45 % duty outside CI (README).
   * - AR-4
     - A read-window delay after the write gate would turn the cells off
       after S2 opens at the end of the clear.
     - minor
     - The delay (two slow inverters, 1.1 to 1.9 ns over the corners in the
       amp_gap bench on the reduced extraction) acts on RDW before it meets
       CLR.
     - Wake bench at every corner; amp_gap bench prints the delay's margin
       over S3's turn-off (connect_margin_ns) and the next cell's enable
       while its latch changes (enable_glitch_v) at every corner.
   * - AR-5
     - Upper limit's sense well on VDDA: at 1.62 V, 70 C and fast nfets it
       conducted below 1.2 V (held-level nonlinearity 1.44 %, extracted
       channel of ef12d7d).
     - serious
     - Sense and reference twins without body bias (R2-3).
     - Held-level rows.
