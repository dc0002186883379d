Top plates coupled to the summing node in the drawn channel
===========================================================

The first extracted channel replayed a stored 1.2 V as 1.088 V at tt, against
1.189 V for the schematic (channel_replay bench, one read a cell). In readout
the plate line moves from VREF to the replayed level, and every top plate that
is not connected follows it. Each of them was coupled to the summing node by
1.07 fF of wiring, so the 31 idle cells acted as about 33 fF from the plate
line to REFL, next to the 211 fF of the read cell. The cell switches had their
REFL and TOP tracks side by side at the top of the channel, and the nfet's two
stubs ran in parallel across the whole channel.

REFL now runs at the bottom of the cell channel, under a ground shield, and
TOP at its top, so that each switch has one long stub and one short one. That
took the coupling to 0.74 fF a cell. Extracting the channel with the pfet's
REFL column removed showed that most of the rest sat between the two columns
of each switch, so a grounded metal 1 strip now runs over each switch gate
between its columns, down to the nearest ground track. The coupling is
0.33 fF a cell, the summing node's wiring to ground rose from 87 fF to
118 fF, and the replay reads 1.150 V at tt (extracted).

That was still 50 mV low at tt and 62 mV low at ff_hot, against 11 and 17 mV
on the schematic, near the recorder's lowest accepted channel gain of 0.9.
Removing capacitors from the extracted netlist split the 39 mV at tt into
22 mV from the idle top plates and the plate line, 11 mV from the phase lines
(PHE and PHO rise after the reset switch opens) and 4 mV from the switch
block. Three changes followed.

* REFL leaves the cell channel and runs on metal 1 under the substrate rail
  of the cells, with each switch reaching it on metal 2 across the rail. No
  terminal of the cell crosses it, and a grounded metal 2 patch lies under
  each select riser where it passes over it.
* The pfet's REFL drop, the one wire that still crosses the phase lines,
  passes under a grounded metal 2 patch, and the four phase lines hop over
  it on metal 3. Grounded metal 1 runs down both sides of the drop to the
  substrate rail.
* Each switch has a grounded local-interconnect strip over its gate,
  contacted to the metal 1 strip above it. Extracting variants showed that
  the last 0.08 fF a device sat between the local-interconnect columns of
  the source and drain.

The coupling of one idle top plate to REFL fell from 0.332 to 0.024 fF, that
of the phase lines from 10.6 to 0.67 fF, and the summing node's wiring to
ground rose from 120 to 207 fF. The figures below are channel_replay's
error_mv (the mean of the odd and even cell) on the extracted channel. The
row after the changes comes from ``signoff run signoff/sca_channel.toml`` on
the final layout, which also holds the redrawn plate-line clamp, and the
schematic row from ``signoff sim`` with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - Before
     - -49.9
     - -40.0
     - -62.4
   * - After
     - -14.7
     - -9.9
     - -20.9
   * - Schematic
     - -11.1
     - -6.6
     - -17.2

Of what remains, about 4.6 mV at tt comes from the switch block, where the
input pair's REFL gate contacts run past FOLD2 (5.1 fF) and AOUT, RST and
S3B cross REFL's stubs. The falling PHOB and PHEB still couple 0.55 fF into
REFL, which moves the replayed level up by 3.1 mV at tt and so hides part of
the loss. That figure comes from the extracted netlist before the clamp was
redrawn (-15.1 mV), which read -18.2 mV with those capacitors removed.
