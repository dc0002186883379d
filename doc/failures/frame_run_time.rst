Frame bench run time
====================

The first whole-recorder burst had not finished after 45 minutes at tt. The
frame benches were then moved to KLU with device bypass, which made each
Newton iteration cheap but took 17 to 31 iterations a time point and let
held nodes drift (note "Frame solver and its accuracy"). They now run on
Sparse without bypass, and the cost was taken apart with ngspice's own
counters (`rusage all`) on the one-channel frame of the linearity bench at
tt (4,595 equations, 139 us).

Where the time points go
------------------------

Over the 133 us of readout the frame took about 187 time points a simulated
microsecond, 47 a 250 ns CLK period. In a period in which no logic output
moves, the steps run as follows. Each edge of the bench clock is a pair of
breakpoints, after each of which ngspice restarts at a tenth of the last
step, so an edge costs about 13 points before the step has doubled back up.
The maximum step then adds about 5 points a half period. A logic output adds
a pair of breakpoints through its bridge, and about 14 such edges in each
16-period cell slot add 12 points a period on average. Device evaluation took
about 70 % of the time, factoring and solving the rest.

Attempts
--------

The table lists the runs, each a copy of the linearity bench under
`signoff sim` at tt with the options named, on the schematic. The machine was shared with
other runs, so the iteration and time-point counts are the figures to
compare, not the seconds.

.. list-table::
   :header-rows: 1

   * - Options (Sparse, reltol 1e-3)
     - Time points
     - Iterations
     - Analysis (s)
     - Kept
   * - bypass, 20 ns maximum step, 0.5 ns clock edges
     - 30,183
     - 106,484
     - 612
     - no, 0.87 mV error on OUT
   * - no bypass, 20 ns, 0.5 ns
     - 30,152
     - 102,851
     - 767
     - no
   * - no bypass, 100 ns, 0.5 ns
     - 27,017
     - 94,869
     - 572
     - no
   * - no bypass, 100 ns, 2 ns readout clock edges
     - 25,522
     - 90,502
     - 546
     - yes
   * - the same with Gear integration
     - 29,531
     - 102,410
     - 514
     - no, more points and 0.095 mV error

A 100 ns maximum step lets the step grow past 20 ns in the quiet half
periods, and 2 ns readout clock edges let ngspice restart from a larger step
after each edge. Together they take 12 % of the iterations away, within the
accuracy of the solver note (0.040 mV on OUT). The rest of the cost is set by
the number of edges that the readout needs, 1,024 of the clock and about 450
of the logic, and by evaluating some 700 transistors in every iteration.

Pivot order at ss_cold
----------------------

The first full sign-off run on these options (schematic) took 37 minutes of CPU for the
burst at tt and 75 minutes at ss_cold, with 119,033 and 120,300 iterations.
The iterations were alike, but Sparse had chosen another pivot order at
ss_cold, whose fill-in was 32,914 entries against 9,760 at tt, so each
factorisation took 3.7 times as long. The order is chosen once, at the first
factorisation, among the pivots that pass the relative threshold (pivrel,
1e-3 by default), and the values of the slow and cold operating point let a
poorer order through. The fill-in of the whole recorder at ss_cold (wake
bench cut to 50 ns) was 34,310 with pivrel at 1e-2, 32,234 at 1e-4 and
9,532 at 1e-6, and at 1e-6 it was 9,264 to 9,266 at the other four corners.
With pivrel at 1e-6 the wake bench at ss_cold gave the same figure
(1.675 us) in 283 s of CPU against 657 s, and the one-channel frame at tt
gave OUT within 0.3 uV of the run without it, so the frame benches keep it.

Cost on the extracted channel
-----------------------------

Once sca_channel was drawn, every frame bench simulated its extracted netlist,
with 2,603 capacitors a channel. In the CI run on commit 8a1e5ec, with eight
runs on eight cores and for part of the time two more beside them, the burst
took 82.5 to 89.9 minutes of CPU a corner against 47.2 minutes at tt on the
schematic, the one-channel frames 12 to 19 minutes, and the
wake bench 15.4 minutes at tt against 6.1. The budget of 40 minutes for the
burst and 8 for a one-channel frame is missed by about a factor of two, and
the recorder's sign-off run passed 90 minutes. No attempt to cut the
extracted netlist's cost was made yet. The overload and droop benches now
run their frames at the same time, each in its own single-threaded ngspice,
so that their three and two frames no longer run after one another at the
end of the sign-off run.

Attempts on the extracted channel
---------------------------------

Each attempt below is a copy of a deck that `signoff sim` wrote at tt, run by
hand in one ngspice thread (ngspice's num_threads at 1, as signoff sets it),
two or three copies at a time on the eight cores, and cut short: the
one-channel linearity frame at 20 us (capture and 14.5 us of readout), the
whole-recorder burst at 12 us (capture and 6.5 us of readout). Paired copies
ran side by side, so their seconds compare, though other runs shared the
machine for part of the time; iterations and time points compare across all
of them.

.. list-table::
   :header-rows: 1

   * - Copy
     - Iterations
     - Time points
     - Analysis (s)
     - Load / factor / solve (s)
   * - linearity, schematic channel
     - 26,617
     - 7,721
     - 186
     - 119 / 33 / 16
   * - linearity, extracted channel
     - 27,933
     - 8,088
     - 244
     - 144 / 54 / 22
   * - burst, schematic channels
     - 23,479
     - 6,360
     - 822
     - 436 / 212 / 128
   * - burst, extracted channels
     - 24,929
     - 6,865
     - 1,399
     - 666 / 442 / 212
   * - burst, extracted, every coupling capacitor moved to ground at both ends
     - 23,064
     - 6,672
     - 1,088
     - 594 / 252 / 148
   * - burst, extracted (paired run)
     - 24,976
     - 6,874
     - 1,374
     - 663 / 422 / 205
   * - burst, extracted, couplings between two logic-driven nets moved to
       ground (882 of 2,334 a channel)
     - 23,956
     - 6,779
     - 1,274
     - 649 / 352 / 185

The extracted channel adds 24 % to the one-channel frame's non-zero matrix
entries (32,941 against 26,627) and 35 % to the burst's (95,196 against
70,274), and Sparse's factor time grows faster than that, so the burst pays
most: 1.7 times the schematic's seconds over its first 12 us. Moving every
coupling to ground would take a fifth off, but the couplings into the held top
plates, the select latches and the summing node are what the extraction is
for (the notes on the drawn channel trace replay errors of several millivolts
to single femtofarads), and grounding only the couplings between two nets
that logic always drives took 7 % off. Neither was kept.

A readout clock without breakpoints was also tried: the PULSE source of the
readout clock replaced by a behavioural source with tanh-shaped edges of the
same 10 to 90 % time, on the linearity copy. It took 7,106 time points
against 8,093 but 28,063 iterations against 27,941, and it stepped over whole
clock edges in the quiet readout (one step of 87 ns from before a rising edge
to after it), so the sequencer saw those edges late. It was not kept: every
edge stays a breakpoint.

In a quiet readout period each clock edge costs about 16 time points, most of
them while the step doubles back from about 0.01 ns to the 100 ns maximum
after the breakpoint at the end of the edge; ngspice cuts the step after each
breakpoint and lets it at most double a step. Device evaluation is about half
of the burst's time and 60 % of a one-channel frame's, at some 8 us of CPU a
transistor a Newton iteration. No option tried here changes either without
changing what the circuit does or the accuracy kept in the note "Frame solver
and its accuracy", so the budgets of 40 minutes a corner for the burst and 8
for a one-channel frame stay missed on the extracted channel.

Changes after the CI run on commit 59b2d46
------------------------------------------

That CI run (section 2.3 of the README) took 142 minutes, longer than the
120 in which CI must finish, and failed: the power bench (whole recorder,
19 us) was still running when its 30-minute time-out stopped it, because the
eight cores were shared by eight runs and, at the end, the overload bench's
three frames and two checks of this note. Its time-out is now 60 minutes and
the frame benches' 40. Three changes followed, each checked
with `signoff sim` at tt on the extracted channel while the end of that CI run
still shared the machine:

* Every 139 us frame (burst, linearity, capture80, pedestal, overload) now
  ends at t_read + 129.1 us, 0.1 us after the ADC read of its 128th strobe,
  instead of 4.4 us later. Linearity at tt took 98,582 iterations against
  100,771 and gave the same figure, 0.0759327 %.
* The wake bench's maximum step is 10 ns instead of 2 ns, since the 20 MHz
  clock's edges set its steps. At tt it took 13,657 iterations against 18,286
  and 4,452 time points against 6,413, and read 1.6826 us against 1.6730 us:
  the settling time is taken at the first time point in the band, so it can
  only read late, by one step at most.
* `make test` starts the recorder's sign-off run first and runs pytest and
  the drawn channel's sign-off run beside it, instead of before it.

The whole CI run was not repeated after these changes.

Time points of the readout
--------------------------

Copies of the linearity deck at tt, cut at 20 us, were run in one ngspice
thread each, four to six at a time. In the readout both the one-channel frame
and the whole recorder take about 168 time points a simulated microsecond,
about 20 for each edge of the 4 MHz clock, and the 2 MHz input sines of the
burst cost nothing: the burst cut at 9.5 us took 6,289 time points with them
and 6,324 with the inputs held at 0.9 V. After each edge the step restarts
near 0.01 to 0.15 ns and doubles back up, and an edge on which the sequencer
moves an output restarts lower still. None of the changes below moved the
count by more than 3 %.

.. list-table::
   :header-rows: 1

   * - Copy (Magic's extraction, cut at 20 us)
     - Iterations
     - Time points
     - Rejected
   * - as in CI (2 ns readout clock edges)
     - 27,889
     - 8,089
     - 930
   * - readout clock edges of 10, 20 and 40 ns
     - 28,015 / 27,632 / 27,650
     - 8,119 / 8,012 / 8,062
     - 971 / 967 / 1,008
   * - minbreak of 0.3 and 1 ns
     - 27,889 (both)
     - 8,089 (both)
     - 930 (both)
   * - logic bridge edges of 300 ps and 1 ns
     - 28,454 / 28,593
     - 8,215 / 8,228
     - 952 / 954
   * - abstol 1e-10
     - 27,147
     - 8,088
     - 922
   * - itl4 30
     - 27,889
     - 8,089
     - 930

The rejected points are truncation-error rejections (a larger itl4 changed
nothing), and abstol, the only change that saved iterations, loosens the
current tolerance that the leakage of held nodes relies on. None was kept.

Reduced netlist of the drawn channel
------------------------------------

Since the time points are set by the clock, the cost of each iteration was
taken down instead. Magic's extraction draws each finger of a device as its
own transistor, each with three body nodes of its own in the kit's model,
and gives 2,334 coupling capacitors a channel. `layout/reduce_extraction.py`
writes the netlist that the recorder's benches now simulate: the fingers of
each device become one instance with nf, as in the schematic (508 to 454
transistors); a coupling to VDDA goes to VSS, since both are ideal supplies
in every bench; a coupling below 1 fF between two nets that a gate always
drives goes to VSS at both ends; and each net's capacitance to VSS is summed
into one capacitor. Every coupling into a held or high-impedance net (top
plates, select latches, summing node, plate line, the clamps' and the
amplifier's inner nodes, the bias line, the inputs) and every driven pair of
1 fF or more (the phase pairs, an inverter's input against its output) is
kept as drawn, 1,466 of them. Of Magic's 3,315 fF, the 597 fF between VDDA
and VSS are left out, and a coupling moved to VSS counts at both of its ends,
so the reduced netlist sums to 2,820 fF. The drawn channel's own
configuration still simulates Magic's extraction.

.. list-table::
   :header-rows: 1

   * - Copy at tt, one ngspice thread
     - Iterations
     - Analysis (s)
     - Load / factor / solve (s)
   * - burst cut at 9.5 us, Magic's extraction
     - 22,627
     - 1,080
     - 526 / 325 / 162
   * - the same, reduced netlist
     - 22,833
     - 726
     - 371 / 206 / 101
   * - linearity, whole frame, Magic's extraction
     - 98,556
     - 853
     - 551 / 154 / 62
   * - the same, reduced netlist (finger areas of the first version below)
     - 99,006
     - 624
     - 427 / 92 / 39

The runs shared the machine with two to five others. The two linearity
frames ran side by side, but the reduced burst copy ran beside fewer runs than
its reference, so its saving is overstated here; the CI run at the end of this
note gives the burst's saving under equal load, 16 %.

Its error was judged on the figures that the extraction is for. The
readout-gap drift at tt was 1.551 mV on Magic's extraction and 1.535 mV on the
reduced netlist. A first rule that moved every coupling between two driven
nets to VSS gave 1.415 mV, because it dropped the 18 fF between the reset
switch's gate line and its dummy's, which shapes both edges, so the large
driven pairs are kept. On the whole linearity frame at tt, OUT at the 32
replayed samples of channel 0 moved by 0.25 mV at most and the nonlinearity
read 0.087 % against 0.076 %, within a tenth of the nonlinearity row
(0.6 mV). On the whole pedestal frame at tt without mismatch (this rule, with
the finger areas of the first version below), the 32 pedestals moved by
0.23 mV at most, and the spread read 0.167 against 0.181 mV and the odd/even
difference 0.120 against 0.209 mV.

Each part of the reduction was also run alone on the pedestal frame (TEST
level 0.9 V, no mismatch, cut after the first two reads of channel 0). The
merged fingers alone moved cell 0 by 0.004 mV and cell 1 by 0.26 mV, the
couplings to VDDA alone by 0.05 and 0.10 mV, and the grounded driven
couplings alone by 0.24 and 0.00 mV. Merging fingers changes nothing in the
circuit, so differences of a quarter of a millivolt are the solver's own
spread at reltol 1e-3 when the netlist is written another way, and they lie
below a tenth of every row that these frames judge but the stretch odd/even
row and the project's overload rows (1 mV each), whose figures are
differences between cells or between frames on one netlist. A first version
summed the fingers' drain and source areas without regard to which way each
finger was drawn; it now adds each finger's areas to the net that they lie
on. Its first tests compared capacitances in farads with pytest.approx, whose
absolute floor of 1e-12 let any femtofarad value pass; they now compare in
fF, and a doubled coupling planted in a copy of the script fails two of them.

The CI run on commit 7f87afa, the first with the reduced netlist, took 111
minutes and passed. The burst took 84 to 88 minutes of CPU a corner (100 to
105 in the run on commit 59b2d46), the one-channel frames 13 to 17 minutes
(17 to 22) and the wake bench 9 to 10 minutes (16 to 19, before its 10 ns
step). Eight runs on eight cores slow each other: a linearity frame that took
624 s beside two other runs took 910 to 1,030 s in CI. The plan's budgets stay
missed.

Readout on a 2 MHz clock
------------------------

The time points of the readout are set by its clock edges, so the readout
was moved to a 2 MHz clock whose both edges the sequencer uses, with its
events on a 250 ns grid and the logic moving on 9 of the 16 edges of a cell
period. The one-channel benches use a build of the sequencer with one
channel, which reads 32 samples in 32 us. The benches trigger as soon as the
sequencer arms and change the clock one period after the capture ends, and
the clear is 17 periods long instead of 32.

The counters below come from copies of the burst deck at tt on the reduced
extraction of the drawn channel, run through
`signoff sim` in one ngspice thread each (the landed design on commit
b19dcb8 against this change), once cut at the first readout event and once
20 us later. The readout's figures are the differences. Two to seven other
runs shared the machine, so the iteration and time-point counts are the
figures to compare, not the seconds.

.. list-table::
   :header-rows: 1

   * - Whole recorder at tt
     - 4 MHz readout (b19dcb8)
     - 2 MHz readout
   * - part before readout (simulated time)
     - 7.25 us
     - 4.70 us
   * - its accepted time points / iterations
     - 5,085 / 20,766
     - 3,256 / 14,517
   * - readout, 20 us: accepted time points / iterations
     - 3,779 / 15,672
     - 1,982 / 8,260
   * - accepted time points a simulated microsecond of readout
     - 189
     - 99
   * - with the rejected points
     - 213
     - 112
   * - analysis time of the 20 us of readout (s)
     - 320
     - 142

The readout takes 99 accepted time points a simulated microsecond against
the budget of 110 and the aim of 90. The part before readout holds 0.94 us
of wake-up and clear and 1.30 us of capture and hold on the 20 MHz clock,
then 2.25 us of the readout clock before the first readout event. The cut
copies raised READ just before the first edge of the readout clock. The
benches now raise it one readout period later, so that OUT has settled from
S4's closing before READ (the droop bench compares its two frames up to
there), which adds 0.5 us of readout clock and about 35 time points.

The CI run on commit 93cf70c, the first on the 2 MHz readout, took 30 minutes
(1,809 s) and passed, with eight runs on the eight cores. The burst took 25.1
to 27.0 minutes of CPU a corner against its budget of 50, the one-channel
frames 2.1 to 3.2 minutes against 6, the wake bench 3.5 to 4.1 and the power
bench 9.7. Every budget of the plan holds, and the readout's 99 time points a
microsecond miss only the aim of 90.

