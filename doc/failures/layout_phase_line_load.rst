Phase lines heavier than their drivers were sized for
=====================================================

The phase-line drivers (ch_inv_drive) were sized for 16 cells and an
estimated 60 fF of line. The drawn lines carry 158 fF each (PHE and PHO) and
119 fF (PHEB and PHOB) in the extracted channel: 34 fF to the other line of
the inner pair, 34 fF to the line's own complement, about 25 fF to ground,
and 21 fF from the phase contacts beside each cell's ENB column. In
channel_replay at tt, PHE falls in 0.52 ns (10 to 90 %) on the extracted
channel against 0.15 ns on the schematic, which now carries no line load.
The two lines match each other (0.515 and 0.504 ns), and the odd/even
difference of the replayed level stays at -0.15 mV. A trial that doubled the
spacing of each line from its complement shorted CLR to VDDA where the taller
array met the switch block, and was set aside. Wider spacing or stronger
drivers are still open and listed in signoff/pending.
