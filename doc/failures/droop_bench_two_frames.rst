Droop bench read past its runs and compared two frames
======================================================

The droop bench read channel 0's first two cells after a short hold, then
moved READ 150 us later with ``alterparam``, reset ngspice and ran the frame
again. Both runs ended (at 14.5 and 164.5 us) before the eighth strobe was
read 20 ns after its CLK edge at 14.5003 us, so the measurement found seven
strobes in each run and failed. With the ends moved past the last strobe, a
run at ff_hot printed a hold of 76.7 mV, but OUT in the second run sat at
1.26 V through capture and hold where the first held VREF, so the figure
compared two different frames. Why the run after the reset differed was not
traced. The state of the cosimulated sequencer across the reset is one
candidate.

The bench is now a command that runs the one deck twice, each time in a
fresh ngspice, with 0 and 150 us added before READ, and ends each run 113 ns
after its eighth strobe. The measurement refuses a pair of runs whose OUT
differs by more than 1 mV before the short run's READ, whose captures start
apart or whose reads are not 150 us apart, and it names a run that ends
before its last strobe.

The first run of the command had no sequencer. In the deck that the command
wrote, as in the sequencer's smoke deck, ngspice lowered the case of the
d_cosim library path, the checkout's path held a capital letter, and the
library did not load, so every sequencer output stayed low while ngspice
still exited with 0. The command now links the library into each run folder
under a lower-case name and fails on the load message. A deck written by
the sign-off tool, run from a checkout whose path held a capital letter,
loaded the library and drove the sequencer's outputs (a short test deck of
sca_seq_io under ``signoff sim``), so the plain benches are not affected.
Why the case is lowered in one kind of deck and not the other was not traced.

The table below gives the runs of the corrected bench (schematic, one
channel, ``signoff sim signoff/gigue_echo.toml droop --corner ff_hot``).

==========================================  ========
Result at ff_hot                            Value
==========================================  ========
OUT difference before the short run's READ  3.8 uV
Change of cell 0 over 150 us                -2.45 mV
Change of cell 1 over 150 us                -1.79 mV
hold_mv (limit 15 mV)                       2.45 mV
==========================================  ========
