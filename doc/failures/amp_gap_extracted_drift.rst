Readout-gap drift on the drawn channel
======================================

The amp_gap bench drives the 125 ns gap in which the amplifier runs open loop
between the release of S3 and the connection of a cell in readout. On the
schematic its output drifted by 0.46 mV at tt and 1.28 mV at worst (ff_hot).
In the CI run on commit 8a1e5ec, with the channel's extracted layout, the
same bench gave 20.3 mV at tt, 15.2 mV at ss_cold, 15.5 mV at ss_hot,
26.6 mV at ff_hot and 17.9 mV at fs, against the project's own limit of
5 mV. The drift is negative at every corner.

The cause has not been traced. In the gap the summing node REFL floats, so
any charge that reaches it moves the output by that charge over the
amplifier's small input capacitance. The layout notes name wiring that
crosses REFL's stubs in the switch block (AOUT, RST and S3B) and the input
pair's REFL gate contacts beside FOLD2 (5.5 fF). A falling RST or S3B edge
coupled into REFL is one candidate. The row is listed in signoff/pending
until the coupling is found and removed.
