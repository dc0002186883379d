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
array met the switch block, and was set aside.

Since REFL left the cell channel, the phase lines hop over each switch's
REFL drop on metal 3 and carry 168 fF (PHE and PHO) and 125 fF (PHEB and
PHOB). A second trial made ch_inv_drive three times wider (nfet 6 um and pfet
12 um, four fingers each) in the schematic and the layout, which stayed clean
in DRC and LVS. The falls below (10 to 90 %) come from a copy of
channel_replay's extracted deck at tt that saves the phase lines, and the
odd/even figures from channel_replay itself.

.. list-table::
   :header-rows: 1

   * - Drivers
     - PHE fall (ns)
     - PHO fall (ns)
     - Odd minus even, tt (mV)
     - Odd minus even, ff_hot (mV)
   * - As sized
     - 0.53
     - 0.51
     - 0.04
     - -0.19
   * - Three times wider
     - 0.35
     - 0.32
     - -0.60
     - -0.87

The NOR gate ahead of each driver then drives three times the gate load, so
the edges improved by only a third, and the two phases differed by 10 %
instead of 4 %. The cell switches turn off faster and leave more of their
channel charge on the top plate, so that difference reached the replayed
levels, and the odd/even figure came within 0.13 mV of its 1 mV limit at
ff_hot. The trial was set aside. A driver that keeps the phases matched
needs its NOR stage scaled with it, and is listed in signoff/pending.
