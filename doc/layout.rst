Layout of the channel
=====================

1 Floorplan
-----------

One channel (sca_channel) is drawn by layout/sca_channel.py with gdstk alone,
and ``make layout`` writes build/gds/sca_channel.gds. The block is a strip
898 um wide and 50.2 um high (45,100 um\ :sup:`2`, the bounding box of its
shapes). From left to right it contains the clock gate, the splitter, the
read-window delay and the write gate, the two phase
driver halves, the 32 storage cells, a block with the reference and reset
switches, the amplifier, the plate-line switches, the plate-line clamp and
the control decode, and the clamp's hold capacitor.

Every region is a row pair: an nfet row on a substrate rail, a channel of
horizontal metal 2 tracks, and a pfet row in an n-well under its supply rail.
Each transistor takes its own slot, its source, drain and gate contacts rise
on metal 1 to the track of their net, and every track is assigned by hand in
the script. Longer connections run on metal 2 along the block and metal 3
across it. VDDA comes from a metal 4 bus above the block and VSS from a
metal 3 bus below it, and PD, CLR and PDB reach both ends of the block on
three metal 2 lines under the cell array.

The regions are listed below.

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
     - Size (um)
   * - Control
     - XIPD, XNEN, XIEN, XGC, XGO, XMTN and XMTP, XDR1, XDR2, XNW, XIW
     - 44.7 x 16.7
   * - Phase drivers
     - even half (XNOE, XDE1, XDE2, XPE, XDE, XDEB) and its mirror image
     - 39.2 x 23.7
   * - Cell array
     - 32 tiles, each with its driver, cell switch and MIM capacitor, and a
       dummy tile under a dummy capacitor at each end
     - 541.6 x 28.1
   * - Switches and amplifier
     - S2, S3, sca_amp, S1, ST, S4, clamp, decode
     - 225.7 x 42.9

The plate-line clamp has its own function in the script. Its lower part
(XMCB, XMCA, XMCP, XMCL, XMCS, XMCQ, XMCU) and its upper limit (XMHT, XMHO,
XMHR, XMHD, XMHB, XMHS, XMHN) sit next to S4, so that the milliamperes of XMCU
and XMHN reach S1 on a metal 3 strap 1 um wide over the PL track. The limit's
reference XMHR and sense device XMHS each stand in an n-well of their own,
tied to VREF and to PL, 3 um clear of the supply wells on either side. The hold
capacitor XCG (10 um by 10 um, bottom plate on VSS) stands beyond the right
end of the block. Wider devices are drawn as parallel fingers: XMCA as two
of 5 um, XMCL as four of 3 um, XMCS as four of 10.5 um, XMHS as two of
1 um, XMHD as two and XMHB as five of 4 um, XMCU as 48 of 4 um and XMHN as
sixteen of 2 um. XMCU is two instances of
24 fingers in the schematic, because the kit's models end at 100 um of
width, and the reducer splits it the same way.

XMCP, XMHT and XMHO are gated by TRKB, which the inverter XITK at the head of the
control decode derives from TRK. Both clamps are then on for the whole of a
capture, TEST frames included, and off in readout.

In an overload XMCU carries up to 4 mA and XMHN up to 3 mA, and the path
of that current is drawn to the kit's DC current-density limits at a
junction temperature of 90 C (the technology LEF of the kit's high-density
cell library). Eight fingers of XMCU or four of XMHN would have put 1 mA or
1.5 mA on a source or drain column, which needs 0.36 um or 0.54 um of
metal 1 along its length. At a finger pitch of 0.47 um (XMCU) or 0.44 um
(XMHN) two neighbouring columns can be no wider than 0.33 um or 0.30 um,
so both devices are drawn in narrower fingers, sixteen at first. XMCU has
since grown to 48 fingers for the slow corners (note "Input overload to 0 V
moved a later sample at ss_hot"), with a third of the current a column. Each PL column rises
to the PL track on its own 0.23 um metal 1 stub and meets the metal 3 strap
through two via 1 and two via 2 cuts. The supply columns end on their rail,
and under each device the rail is widened out of the block into plates of
metal 1 to metal 3 (XMHN) or metal 4 (XMCU) with rows of cuts. These reach
the VSS bus on metal 3 and the VDDA bus on metal 4, each 1 um wide. The
path is listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Current (mA)
     - Drawn
     - Limit
   * - PL column and stub
     - 0.17 (XMCU), 0.375 (XMHN)
     - metal 1, 0.23 um (0.73 and 1.6 mA/um)
     - 2.8 mA/um
   * - Supply column to its rail
     - 0.17 (XMCU), 0.375 (XMHN)
     - metal 1, 0.23 um
     - 2.8 mA/um
   * - mcon cuts of a column
     - 0.17 (XMCU), 0.375 (XMHN)
     - six (2.2 mA), two (0.72 mA)
     - 0.36 mA a cut
   * - Stub to PL strap
     - 0.375
     - two via 1 (0.58 mA), two via 2 (0.96 mA)
     - 0.29 and 0.48 mA a cut
   * - PL strap to S1
     - 4
     - metal 3, 1 um
     - 6.8 mA/um
   * - Supply plates, XMCU
     - 4
     - 261 via 1, 162 via 2, 114 via 3 in its span, stubs included
     - 14, 9 and 9 cuts
   * - Supply plates, XMHN
     - 3
     - 66 via 1, 36 via 2
     - 11 and 7 cuts
   * - Straps to the buses
     - 4 (VDDA), 3 (VSS)
     - metal 4 and metal 3, 1 um
     - 6.8 mA/um

The kit gives no figure for local interconnect and licon. Beyond the clamp
the current passes S1 and the VIN track, which are not drawn for it. S1's
columns carry up to 2 mA through one via each, and VIN runs on a 0.26 um
metal 2 track.

2 Storage cells
---------------

The 32 cells are identical tiles on a 15.93 um pitch, and even and odd cells
alternate. Each tile has its transistors in a row pair and its
sky130_fd_pr__cap_mim_m3_1 of 10.6 um by 10.6 um above them. The bottom
plates are one metal 3 strip, which is the plate line, and each top plate
(capm and metal 4) drops to its cell switch at the top of the tile's channel.
XMN1 and XMN2 share one diffusion, so the node between them has no wiring.

REFL runs on metal 2 under the substrate rail of the nfet row, 0.14 um wide
with its centre 1.5 um below the rail's lower edge. The select risers end
about 0.4 um above it, and no other terminal of the cell crosses it. The
tile's channel holds, from the nfet row up: a VSS shield, PHOB, PHO, PHE,
PHEB, a second VSS shield, then SEL, SL, ENB, EN and TOP. The shields and
the four phase lines run through every tile. A cell's phase contacts span
both lines of their kind, so every phase line crosses the same metal in
every tile, odd or even.

Both transistors of the cell switch reach REFL on metal 2 across the rail,
and each REFL column has one contact, at the end where its wire leaves. The
pfet's REFL drop leaves its contact on a metal 1 jog 0.4 um to the right and
runs down the channel 0.14 um wide, under a grounded metal 2 patch that
joins the two shields, and the phase lines hop over the patch on metal 3.
Grounded metal 1 runs down both sides of the drop to the rail, about 0.6 um
from it, over the pfet's gate on the left and on the next tile's shield feed
on the right. A grounded metal 1 strip over the gate of each switch
transistor, with a contacted local interconnect strip under it, separates
its TOP and REFL columns. The note "Capacitance of the summing node" gives
the attempts behind these dimensions.

A dummy tile stands one pitch beyond each end cell, under the dummy
capacitor, so that cells 0 and 31 have transistors, rails, shields and
wells on both sides like every other cell. It holds the transistors of a
cell in the same places (ch_cell_dummy in the schematic), with every nfet
terminal on VSS and every pfet terminal on VDDA. The nfet gates rise to the
lower shield, and the pfet gates reach a VDDA track where a cell has TOP.
Only the enable stack keeps its uncontacted middle node, so LVS drops the
other dummy devices as shorted and matches the two stacks. The phase lines
pass through the left dummy tile on their way from the drivers, and REFL
runs on under the substrate rail of the right one to its riser.

The top plates of the end cells still couple 11.58 fF to the plate line
against 11.41 fF for cells 1, 16 and 30 (build/extracted/sca_channel.spice).
The difference is the 0.16 fF of side coupling between neighbouring top
plates, which Magic counts out to 8 um. An inner cell sees it towards two
other top plates, while an end cell sees it once towards cell 1 or 30 and
once towards the dummy capacitor, whose top plate is the plate line. The
total capacitance of every top plate is 16.07 fF.

3 Matching
----------

The odd driver half is the even half reflected about the axis between PHO
and PHE, and both halves share one substrate rail on that axis. The four phase
lines leave the halves through mirrored metal 3 drops and enter the array as
parallel metal 2 lines of 0.26 um on a 0.8 um pitch, with the inner pair on
the axis, and all four have the same length. The cross-coupled delay taps
(EDLY and ODLY) and the write gate W run on mirrored vertical lines. The
read-window delay's two slow inverters sit in the control block beside the
write gate, with their tracks (RDWX and RDWD) above W, so that the block
keeps its substrate rail on the axis and grows upward.

The amplifier's input pair XMP1/XMP2 is one row of four 8 um fingers in the
order ABBA, with a dummy poly finger beyond each end, in its own n-well tied
to TAIL. The dummies are poly outside the diffusion, because a dummy
transistor would have hung on FOLD1 alone. The folding mirror (XMN1, XMN2),
the cascodes (XMN3, XMN4 and XMP5, XMP6) and the current sources (XMP3, XMP4)
are drawn as adjacent pairs. XMN1 and XMN2 are each two 2 um fingers at
L = 4 um with the folding node in the middle column, which keeps the nfet
row of the whole block at its height. XMNB1 and XMNB2 are single 0.67 um
fingers at the same length. XMP5 and XMP6 are each
drawn as two parallel 7.5 um fingers, because a single 15 um finger breaks
the kit's rule on the distance from p-diffusion to an n-tap (LU.3).

S2, S3 and the input pair are placed next to the array to keep REFL short.
S3's switch and its half-size dummy open and close together in readout, when
REFL floats for 2 to 4 ns before the cell connects, so their gate lines must
couple equally into REFL. In
the switch block RST and S3B run on the two lowest tracks, below VREF and
REFL, so that neither gate line crosses REFL's track, and each of the two
devices has one REFL column beside its gate stub. S3B's track reaches over one
more REFL stub than RST's does, which trims the two couplings to 0.74 fF
(RST) and 0.73 fF (S3B); the note "Readout-gap drift on the drawn channel"
gives the runs.
A dummy capacitor, with its top plate tied to the plate line, stands one
pitch beyond each end cell over the dummy tile, so that every cell's
capacitor has a neighbour on both sides.

4 Checks
--------

The commands below were run on the final layout. DRC and LVS are signoff's
checks on the drawn channel, and extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make layout``
     - build/gds/sca_channel.gds, 34,357 rectangles and 48 port labels
   * - ``signoff run signoff/sca_channel.toml --only drc,lvs,pex``
     - drc pass (KLayout deck and Magic full rules, no error), lvs pass
       (515 devices and 48 ports match, the dummy capacitors and the
       tied-off dummy transistors dropped as shorted), pex pass (3,566 fF
       of wiring)
   * - ``signoff extract signoff/sca_channel.toml sca_channel``
     - build/extracted/sca_channel.spice, 677 devices and 2,680 capacitors
   * - ``signoff run signoff/sca_channel.toml``
     - SIGNOFF PASS (lef, rebuilt and goals not applicable). The planted
       layout fault, which ties cell 31's top plate to the plate line, fails
       lvs as it must
   * - ``make build/frames/sca_channel.spice``
     - the reduced netlist that the recorder's benches simulate, written by
       layout/reduce_extraction.py from the extraction above: 471
       transistors, 1,526 couplings and 274 capacitors to VSS

Antenna and density rules were not run, and the layout has no LEF.

The recorder's configuration simulates the reduced netlist, in which the
fingers of a device are one instance, couplings to VDDA and couplings below
1 fF between two driven nets are moved to VSS, and every coupling into a held
or high-impedance net is kept. The note "Frame bench run time" gives its cost
and its error against Magic's extraction. The drawn channel's configuration
and the figures of section 5 use Magic's extraction itself.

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
     - 158.6
     - VSS 124.2, VREF 9.1, FOLD2 5.4, CLR 4.7, VDDA 4.5, RST 0.74, S3B 0.73, phase lines 0.64 (PHOB and PHEB 0.44), PL 0.53, idle top plates 0.47 (0.015 each)
   * - PL
     - 705.4
     - top plates 366 (11.4 each, beside the MIM devices), VSS 164, VDDA 62, AOUT 24.8
   * - TOP (one cell)
     - 16.1
     - PL 11.4 (11.6 at cells 0 and 31), VSS 2.8, REFL 0.015
   * - PHE, PHO
     - 173.5, 173.6
     - each other 38.4, PHEB or PHOB 38.1 to 38.8, VSS 34, ENB of the cells 20
   * - PHEB, PHOB
     - 130.0, 128.9
     - VSS 61 to 63, PHE or PHO 38.1 to 38.8

The schematic had carried estimates of 50 fF on REFL, 100 fF on PL, 60 fF on
each phase line and 5 fF between PL and REFL, which are removed now that the
channel is drawn. In readout the plate line moves and every idle top plate
follows it, so the coupling of the idle top plates to REFL acts as extra
feedback capacitance. It is 0.47 fF in all, down from 10.6 fF before REFL
left the cell channel. PL gained 60 fF with the longer clamp, its added
stubs and the pull-up three times wider, mostly to VSS and VDDA.

Each phase line is driven by a ch_inv_drive of 6 um (nfet) and 12 um
(pfet) in six fingers, behind a ch_nor2_drive three times the size of
ch_nor2, so that the NOR stage keeps its fanout. PHE and PHO fall in
0.31 ns and 0.33 ns, 10 to 90 % at tt, against 0.53 ns and 0.54 ns with
the drivers of 2 um and 4 um sized for 60 fF of line, and 0.15 ns for the
schematic without line loads. They were measured on a copy of
channel_replay's extracted deck that saves the phase lines. The NOR
outputs rise in 0.32 ns (PEB) and 0.36 ns (POB) and now set the edges. The
note "Phase-line drivers scaled with their NOR stage" gives the trial.

6 Channel bench
---------------

signoff/sca_channel.toml holds the drawn channel at tt, ss_cold and ff_hot
with two rows on the channel alone. Its bench (benches/channel_replay.sp)
stores 1.2 V in cell 0 and cell 1 and replays both through the amplifier.
The odd/even difference of the replayed levels must lie within 1 mV either
way, and their mean error (error_mv) within 25 mV, so that the channel gain
stays well inside the recorder's band of 0.9 to 1.05. Two channels read the
cells in opposite orders, so that an effect of the read order shows apart
(order_mv). The figures below come from ``signoff run
signoff/sca_channel.toml`` on the extracted final layout.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - tt
     - ss_cold
     - ff_hot
   * - Replay error (error_mv)
     - -15.1
     - -10.1
     - -21.4
   * - Odd minus even
     - -0.18
     - -0.10
     - -0.31
   * - Read-order effect
     - -0.12
     - -0.01
     - -0.23

With REFL still on metal 1, before the changes of the note "Capacitance of
the summing node", the same run gave replay errors of -13.7, -9.2 and
-19.9 mV. The difference comes from the phase lines' coupling into REFL,
which had lifted the replayed level and is now smaller. The pull-up three
times wider and the 4 um sinks then moved it by a further 0.4 to 0.6 mV.

On the schematic with the earlier clamp, the same deck (``--schematic``)
gave -11.1 mV at tt, -6.6 mV at ss_cold and -17.2 mV at ff_hot, with odd/even
differences of -0.07, -0.01 and 0.12 mV. Before REFL left the cell channel the extracted
channel read -49.9, -40.0 and -62.4 mV.

7 Recorder benches on the drawn channel
---------------------------------------

With the layout key on sca_channel in signoff/gigue_echo.toml, the linearity
bench at tt (``signoff sim signoff/gigue_echo.toml linearity --corner tt``)
simulates the extracted channel with the schematics of the other blocks. With
REFL under the cell rail and the first drawn clamp, it gave a nonlinearity
of 0.075 % against 0.113 % for the schematic, in 623 s of ngspice analysis
time (27,128 accepted and 2,449 rejected time points) against about 7 to 9
minutes for the schematic. Earlier states of the layout gave 0.081 %,
0.113 % and 0.085 %, so differences of that size are not resolved by this
bench. With the amplifier's sinks at 6 um by 4 um, the dummy tiles and the
wider phase drivers, it gave 0.054 % in 127 s of analysis time on the
reduced extraction. The final figures are in the README.

The overload bench (``signoff sim signoff/gigue_echo.toml overload --corner
ff_hot,ss_hot``) runs on the reduced extraction as well. The figures of the
final layout, from that run on this layout, are listed below.

.. list-table::
   :header-rows: 1

   * - Overload
     - Plate line held, ss_hot (V)
     - Shift, ss_hot (mV)
     - Plate line held, ff_hot (V)
     - Shift, ff_hot (mV)
   * - Input at 0 V
     - 0.496
     - 0.238
     - 0.519
     - 0.382
   * - Input at VDDA
     - 1.322
     - 0.389
     - 1.314
     - 0.482

XMHN is a low-threshold nfet in sixteen fingers of 2 um. The note "Upper
plate-line limit conducting in range at 1.62 V" gives the sizes tried for
the upper limit and their overload figures.

The amp_loop bench includes the channel's schematic file and uses its
subcircuits (sca_amp, ch_switch_reset, ch_switch_lvt, ch_cell) directly, with
its own estimated line loads, so it still runs once the channel is drawn but
judges the schematic. At tt it gave a phase margin of 85.8 degrees in reset.
