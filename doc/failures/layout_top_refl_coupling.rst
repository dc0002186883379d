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
118 fF, and the replay reads 1.150 V at tt (extracted). The remaining gain
loss is listed in signoff/pending.
