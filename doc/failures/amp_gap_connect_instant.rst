Readout-gap drift measured into the phase-line edge
===================================================

With RST falling and RDW rising on one edge, the amp_gap bench first took
the end of the gap at the instant cell 4's EN rose through half supply. The
output had then moved by 12.3 mV at tt, 8.5 mV at ss_cold, 13.4 mV at ff_hot
and 11.8 mV at fs (signoff sim on the extracted channel), against the
project's own limit of 5 mV.

Cause
-----

Two steps other than drift lie between S3's release and that instant. In
readout both phase lines follow the write gate, and their rising edge lifts
the plate line, and with it the open-loop output, by 6 to 8 mV before cell
4's EN leaves ground. Cell 4's top plate sits at 0.35 V, so its nfet
switch already conducts before EN reaches half supply, and the output has
begun to move toward the stored level. A run of the earlier sequence (RDW
125 ns after RST) on the same extraction at tt, signoff sim's deck run by
hand, gave 1.54 mV up to the RDW edge, 7.74 mV more up to cell 4's EN
leaving ground (a tenth of the supply) and 13.1 mV more up to half supply,
so the edge was always there and the bench ended the gap before it.

Fix
---

The gap now ends where the delayed read window (RDWD) rises through half
supply at the write gate, before any read-window edge reaches the cells, as
the RDW edge did when it fed the write gate directly. The bench prints the
plate-line kick that follows as phase_kick_mv, up to cell 4's EN leaving
ground. On the extracted channel the drift is 0.94 mV at tt, 1.02 mV at
ss_cold, 0.93 mV at ss_hot, 0.85 mV at ff_hot and 0.87 mV at fs, and the
kick 5.9 to 7.9 mV.
