Layout of the channel
=====================

1 Floorplan
-----------

One channel (sca_channel) is drawn by layout/sca_channel.py with gdstk alone,
and ``make layout`` writes build/gds/sca_channel.gds. The block is a strip
780 um wide and 48.5 um high (37,844 um\ :sup:`2`). From left to right it
contains the clock gate, the splitter and the write gate, the two phase
driver halves, the 32 storage cells, and a block with the reference and reset
switches, the amplifier, the plate-line switches, the control decode and the
plate-line clamp.

Every region is a row pair: an nfet row on a substrate rail, a channel of
horizontal metal 2 tracks, and a pfet row in an n-well under its supply rail.
Each transistor takes its own slot, its source, drain and gate contacts rise
on metal 1 to the track of their net, and every track is assigned by hand in
the script. Longer connections run on metal 2 along the block and metal 3
across it. VDDA comes from a metal 4 bus above the block and VSS from a
metal 3 bus below it, and PD and CLR reach both ends of the block on two
metal 2 lines under the cell array.

The regions are listed below.

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
     - Size (um)
   * - Control
     - XIPD, XNEN, XIEN, XGC, XGO, XMTN and XMTP, XNW, XIW
     - 35.8 x 15.7
   * - Phase drivers
     - even half (XNOE, XDE1, XDE2, XPE, XDE, XDEB) and its mirror image
     - 28.6 x 23.7
   * - Cell array
     - 32 tiles, each with its driver, cell switch and MIM capacitor, and a
       dummy capacitor at each end
     - 541.6 x 28.7
   * - Switches and amplifier
     - S2, S3, sca_amp, S1, ST, S4, decode, clamp
     - 153.0 x 40.4

The plate-line clamp (XMCB, XMCA, XMCR, XMCP, XMCL) has its own function in
the script and sits at the right end of the block with 6 um of free space
beside it.

2 Storage cells
---------------

The 32 cells are identical tiles on a 15.93 um pitch, and even and odd cells
alternate. Each tile has its transistors in a row pair and its
sky130_fd_pr__cap_mim_m3_1 of 10.6 um by 10.6 um above them. The bottom
plates are one metal 3 strip, which is the plate line, and each top plate
(capm and metal 4) drops to its cell switch at the top of the tile's channel.
XMN1 and XMN2 share one diffusion, so the node between them has no wiring.

The tile's channel holds, from the nfet row up: REFL, a VSS shield, PHOB,
PHO, PHE, PHEB, a second VSS shield, then SEL, SL, ENB, EN and TOP. REFL, the
shields and the four phase lines run through every tile. A cell's phase
contacts span both lines of their kind, so every phase line crosses the same
metal in every tile, odd or even. A grounded metal 1 strip runs over the gate
of each cell switch, between its TOP and REFL columns.

3 Matching
----------

The odd driver half is the even half reflected about the axis between PHO
and PHE, and both halves share one substrate rail on that axis. The four phase
lines leave the halves through mirrored metal 3 drops and enter the array as
parallel metal 2 lines of 0.26 um on a 0.8 um pitch, with the inner pair on
the axis, and all four have the same length. The cross-coupled delay taps
(EDLY and ODLY) and the write gate W run on mirrored vertical lines.

The amplifier's input pair XMP1/XMP2 is one row of four 8 um fingers in the
order ABBA, with a dummy poly finger beyond each end, in its own n-well tied
to TAIL. The dummies are poly outside the diffusion, because a dummy
transistor would have hung on FOLD1 alone. The folding mirror (XMN1, XMN2),
the cascodes (XMN3, XMN4 and XMP5, XMP6) and the current sources (XMP3, XMP4)
are drawn as adjacent pairs. XMP5 and XMP6 are each drawn as two parallel
7.5 um fingers, because a single 15 um finger breaks the kit's rule on the
distance from p-diffusion to an n-tap (LU.3).

S2, S3 and the input pair are placed next to the array to keep REFL short.
A dummy capacitor, with its top plate tied to the plate line, stands one
pitch beyond each end cell, so that every cell's capacitor has a neighbour on
both sides. The end cells still have no dummy transistors beside them, and
their top plates couple 11.58 fF to the plate line against 11.41 fF for the
others, since their outer neighbour's top plate is the plate line.

4 Checks
--------

The commands below were run on the final layout. DRC and LVS are signoff's
checks on the drawn channel, and extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make layout``
     - build/gds/sca_channel.gds, 27,543 rectangles and 48 port labels
   * - ``signoff run signoff/sca_channel.toml --only drc,lvs,pex``
     - drc pass (KLayout deck and Magic full rules, no error), lvs pass
       (478 devices and 48 ports match, the two dummy capacitors dropped as
       shorted), pex pass (2,978 fF of wiring)
   * - ``signoff extract signoff/sca_channel.toml sca_channel``
     - build/extracted/sca_channel.spice, 519 devices and 2,561 capacitors
   * - ``signoff run signoff/sca_channel.toml``
     - SIGNOFF PASS (lock, lef, rebuilt, goals and faults not applicable)

Antenna and density rules were not run, and the layout has no LEF.

5 Extracted wiring
------------------

The wiring capacitance of the sensitive nets, summed over every capacitor of
the net in build/extracted/sca_channel.spice, is listed below. These figures
come from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - REFL
     - 188.1
     - VSS 119.7, idle top plates 10.6 (0.33 each), EN of the cells 9.1, VREF 8.5
   * - PL
     - 597.3
     - top plates 366 (11.4 each, beside the MIM devices), VSS 130, AOUT 21.5
   * - TOP (one cell)
     - 16.1
     - PL 11.4, VSS 2.5, REFL 0.33
   * - PHE, PHO
     - 159.8, 159.8
     - each other 35.3, PHEB or PHOB 34 to 35, VSS 25, ENB of the cells 21
   * - PHEB, PHOB
     - 120.7, 119.3
     - VSS 55.4, PHE or PHO 34 to 35

The schematic had carried estimates of 50 fF on REFL, 100 fF on PL, 60 fF on
each phase line and 5 fF between PL and REFL, which are removed now that the
channel is drawn. In readout the plate line moves and every idle top plate
follows it, so the 0.33 fF from each top plate to REFL acts as about 10 fF
from PL to the summing node. The drawn phase lines fall in 0.52 ns (10 to
90 %) at tt, against 0.15 ns for the schematic without line loads (measured
before the dummy capacitors were added, which changed the lines by 2 fF).

6 Channel bench
---------------

signoff/sca_channel.toml holds the drawn channel at tt, ss_cold and ff_hot
with one row on the channel alone. Its bench (benches/channel_replay.sp)
stores 1.2 V in cell 0 and cell 1, replays both through the amplifier and
prints the odd/even difference of the replayed levels, which must lie within
1 mV either way. Two channels read the cells in opposite orders, so that an
effect of the read order shows apart (order_mv). The figures below come from
``signoff run signoff/sca_channel.toml`` on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Replayed 1.2 V, even cell, from 1.2 V
     - -49.9
     - -40.0
     - -62.4
   * - Odd minus even
     - -0.11
     - -0.25
     - -0.12
   * - Read-order effect
     - 0.00
     - 0.00
     - -0.01

On the schematic the same deck (``--schematic``, tt) gives -11.1 mV and an
odd/even difference of -0.07 mV.

7 Recorder benches on the drawn channel
---------------------------------------

With the layout key on sca_channel in signoff/gigue_echo.toml, the linearity
bench at tt (``signoff sim signoff/gigue_echo.toml linearity --corner tt``)
simulates the extracted channel with the schematics of the other blocks. On
the final layout it gave a nonlinearity of 0.085 % against 0.113 % for the
schematic, in 617 s of ngspice analysis time (4,809 equations, 27,131
accepted and 2,352 rejected time points) against about 7 to 9 minutes for
the schematic. Two earlier states of the layout gave 0.081 % (before the
enable stacks and switch shields) and 0.113 % (before the dummy
capacitors), so differences of that size are not resolved by this bench.

The amp_loop bench includes the channel's schematic file and uses its
subcircuits (sca_amp, ch_switch_reset, ch_switch_lvt, ch_cell) directly, with
its own estimated line loads, so it still runs once the channel is drawn but
judges the schematic. At tt it gave a phase margin of 85.8 degrees in reset.
