Layout of the channel
=====================

1 Floorplan
-----------

One channel (sca_channel) is drawn by layout/sca_channel.py with gdstk alone,
and ``make layout`` writes build/gds/sca_channel.gds. The block is a strip
763 um wide and 48.5 um high (37,028 um\ :sup:`2`). From left to right it
contains the clock gate, the splitter and the write gate, the two phase
driver halves, the 32 storage cells, and a block with the reference and reset
switches, the amplifier, the plate-line switches, the control decode and the
plate-line clamp.

Every region is a row pair: an nfet row on a substrate rail, a channel of
horizontal metal 2 tracks, and a pfet row in an n-well under its supply rail.
Each transistor takes its own slot, its source, drain and gate contacts rise
on metal 1 to the track of their net, and every track is assigned by hand in
the script. Longer connections run on metal 2 across and metal 3 along, the
supplies come from a metal 4 bus for VDDA above the block and a metal 3 bus
for VSS below it, and PD and CLR reach both ends of the block on two metal 2
lines under the cell array.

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
     - 32 tiles, each with its driver, S1/S2 cell switch and MIM capacitor
     - 524.8 x 29.2
   * - Switches and amplifier
     - S2, S3, sca_amp, S1, ST, S4, decode, clamp
     - 153.0 x 40.4

2 Storage cells
---------------

The 32 cells are identical tiles on a 16.4 um pitch, and even and odd cells
alternate. Each tile has its ten transistors in a row pair and its
sky130_fd_pr__cap_mim_m3_1 of 10.6 um by 10.6 um above them. The bottom
plates are one metal 3 strip that is the plate line, and each top plate
(capm and metal 4) drops to its cell switch at the top of the tile's channel.

The tile's channel holds, from the nfet row up: REFL, a VSS shield, PHOB,
PHO, PHE, PHEB, a second VSS shield, then SEL, SL, X, ENB, EN and TOP. REFL,
the shields and the four phase lines run through every tile. A cell's phase
contacts span both lines of their kind, the odd cell's as well as the even
cell's, so every phase line crosses the same metal in every tile.

3 Matching
----------

The odd driver half is the even half reflected about the axis between PHO
and PHE, and both halves share one substrate rail on that axis. The four phase
lines leave the halves through mirrored metal 3 drops, enter the array as
parallel metal 2 lines of 0.26 um on a 0.8 um pitch with the inner pair (PHO,
PHE) on the axis, and all four have the same length. The cross-coupled delay
taps of the halves (EDLY and ODLY) and the write gate W run on mirrored
vertical lines.

The amplifier's input pair XMP1/XMP2 is one row of four 8 um fingers in the
order ABBA, with a dummy poly finger beyond each end, in its own n-well tied
to TAIL. The dummies are drawn as poly outside the diffusion, because a
dummy transistor on FOLD1 would have loaded one folding node alone. The
folding mirror (XMN1, XMN2), the cascodes (XMN3, XMN4 and XMP5, XMP6) and the
current sources (XMP3, XMP4) are drawn as adjacent pairs. XMP5 and XMP6 are
each drawn as two parallel 7.5 um fingers, because a single 15 um finger
breaks the kit's rule on the distance from p-diffusion to an n-tap (LU.3).

REFL runs at the bottom of the cell channel, under a ground shield and away
from the phase lines, and is kept short in the switch block by placing S2,
S3 and the input pair next to the array. TOP runs at the top of the channel,
so that the long stub of each cell switch is not beside a stub of the other
net.

The array has no dummy cells at its ends.

4 Checks
--------

The commands below were run on the final layout. DRC and LVS are signoff's
checks on the drawn channel, and extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make layout``
     - build/gds/sca_channel.gds, 27,755 rectangles, 48 port labels
   * - ``signoff run signoff/sca_channel.toml --only drc,lvs,pex``
     - drc pass (KLayout deck and Magic full rules, no error), lvs pass, pex pass
   * - ``signoff extract signoff/sca_channel.toml sca_channel``
     - build/extracted/sca_channel.spice, 517 devices and 2,727 capacitors

Antenna and density rules were not run. The layout has no LEF.

5 Extracted wiring
------------------

The wiring capacitance of the sensitive nets, summed over every capacitor of
the net in build/extracted/sca_channel.spice at nominal extraction, is
listed below. These figures come from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - REFL
     - 175.8
     - VSS 89.3, VREF 8.5, VDDA 5.9, each idle top plate 0.74, PHE 3.2, PHO 3.2
   * - PL
     - 592.1
     - top plates 11.4 each, VSS and the switches
   * - TOP (one cell)
     - 15.8
     - PL 11.4, VSS 1.6, EN 0.9, REFL 0.74
   * - PHE, PHO
     - 163.3, 163.3
     - VSS 26, cell ENB 29, PHEB or PHOB 20
   * - PHEB, PHOB
     - 122.7, 121.3
     -

The schematic had carried estimates of 50 fF on REFL, 100 fF on PL, 60 fF on
each phase line and 5 fF between PL and REFL, which are removed now that the
channel is drawn. In readout the plate line moves and every idle top plate
follows it, so the 0.74 fF from each top plate to REFL acts as about 23 fF
from PL to the summing node. The drawn phase lines fall in 0.53 ns (10 to
90 %) at tt.

6 Channel bench
---------------

signoff/sca_channel.toml holds the drawn channel at tt, ss_cold and ff_hot
with one row on the channel alone. Its bench (benches/channel_replay.sp)
stores 1.2 V in cell 0 and cell 1, replays both through the amplifier and
prints the odd/even difference of the replayed levels, which must lie within
1 mV either way. Two channels read the cells in opposite orders, because on
the drawn channel the second read of a pair comes out higher than the first.
``signoff run signoff/sca_channel.toml`` passed with the figures below, all
from the extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Replayed 1.2 V, even cell, from 1.2 V
     - -76.7
     - -64.0
     - -92.1
   * - Odd minus even
     - 0.40
     - 0.12
     - 0.31
   * - Read-order effect
     - 0.87
     - 0.72
     - 1.06

The same deck on the schematic (``--schematic``, tt, one read order with
cell 0 first) gave -11.1 mV and an odd/even difference of -0.07 mV, and a
hand run with the order reversed showed a read-order effect of 0.01 mV.

7 Recorder benches on the drawn channel
---------------------------------------

With the layout key on sca_channel in signoff/gigue_echo.toml, the linearity
bench at tt (``signoff sim signoff/gigue_echo.toml linearity --corner tt``)
simulates the extracted channel with the schematics of the other blocks. It
gave a nonlinearity of 0.081 % against 0.113 % for the schematic, in 650 s of
ngspice time (4,809 equations, 27,124 accepted and 2,310 rejected time
points) against about 7 to 9 minutes for the schematic.

The amp_loop bench includes the channel's schematic file and uses its
subcircuits (sca_amp, ch_switch_reset, ch_switch_lvt, ch_cell) directly, with
its own estimated line loads, so it still runs once the channel is drawn but
judges the schematic. At tt it gave a phase margin of 85.8 degrees in reset.
