Readout-gap drift on the drawn channel
======================================

The amp_gap bench drives the 125 ns gap in which the amplifier runs open loop
between the release of S3 and the connection of a cell in readout. On the
schematic its output drifted by 0.46 mV at tt and 1.28 mV at worst (ff_hot).
In the CI run on commit 8a1e5ec, with the channel's extracted layout, the
same bench gave 20.3 mV at tt, 15.2 mV at ss_cold, 15.5 mV at ss_hot,
26.6 mV at ff_hot and 17.9 mV at fs, against the project's own limit of
5 mV. The drift was negative at every corner.

Cause
-----

In the gap the summing node REFL floats, so any charge that reaches it moves
the output by that charge over REFL's capacitance times the amplifier's gain.
The reset switch and its half-size dummy are sized so that their channel and
overlap charges cancel (RST falls as S3B rises), but the drawn wiring of their
gates did not cancel. The extracted netlist held 0.92 fF from RST to REFL and
1.17 fF from S3B to REFL. Runs of the bench at tt on copies of the extracted
netlist in which one coupling capacitor was moved to ground at both ends
(signoff sim's deck, run by hand) split the drift as follows:

.. list-table::
   :header-rows: 1

   * - Copy of the extracted netlist
     - Drift at tt (mV)
   * - as extracted
     - -20.3
   * - RST to REFL grounded
     - -87.8
   * - S3B to REFL grounded
     - +63.8
   * - both grounded
     - -1.7
   * - every coupling into REFL grounded, except to supplies and VREF
     - -1.8
   * - AOUT to REFL grounded
     - -20.7
   * - the input pair's FOLD2 to REFL grounded
     - -20.5

So each of the two gate lines moved the output by about 73 mV a femtofarad,
in opposite directions, and the 0.25 fF by which S3B's coupling exceeded
RST's left the 20 mV. The RST and S3B tracks lay above REFL's track, so both
gate stubs crossed it, and the switch's REFL column sat beside the dummy's
gate stub.

Fix
---

In the right-hand block RST and S3B now run on the two lowest tracks, below
REFL and VREF, so neither gate line crosses the summing node's track. The
switch is drawn with its REFL column beside its gate stub, as the dummy is,
so each gate stub has one REFL stub beside it; and S3B's track reaches over
one more REFL stub than RST's does, which trims the two couplings to 0.74 fF
(RST) and 0.73 fF (S3B). Moving the block's tracks first shorted CLR to
VDDA, because the block moved down by 1.5 um and CLR's track, which leaves
the block to the left, met the supply stack beside it; the supply stacks now
stand to the left of the PD, CLR and PDB drops, whose tracks leave the block
to the left. A first placement of the stacks beside the cell array's plate
line met its metal 3 plate closer than the 0.4 um that a wide plate needs
(KLayout and Magic DRC), so the plate line's drop kept its place and the
stacks moved between it and the other drops.

After the fix, signoff sim of amp_gap on the extracted channel gave 1.51 mV
at tt, 1.54 mV at ss_cold, 1.45 mV at ss_hot, 1.48 mV at ff_hot and 1.91 mV
at fs, all positive and within the 5 mV limit, and the CI run on commit
59b2d46 gave the same. S3B's track was first extended by a fixed 1.0 um past
S2's left edge; it now ends at S2's right-hand REFL column itself, 25 nm
further right, which left the couplings at 0.74 fF (RST) and 0.73 fF (S3B)
and gave 1.55, 1.57, 1.49, 1.53 and 1.95 mV at the same corners (signoff
sim, extracted channel; the whole CI was not run on that version).

The trim holds the two couplings within 0.01 fF, about 1 mV of drift, so a
change to the switch block that moves either gate line must extract the
channel again and rerun amp_gap at every corner.
