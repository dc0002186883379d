Read-window delay shorted the supplies
======================================

The two slow inverters that delay RDW ahead of the write gate were first
drawn with their tracks (RDWX and RDWD) beside RDW, below the W track of the
control block. Signoff of sca_channel then failed: LVS and extraction found
the ports VDDA and VSS shorted, and KLayout (m3.2, one error) and Magic
(met3.2, 14 errors) found metal 3 closer than 0.3 um near (50.4, -11.4).

Cause
-----

The control block is placed so that its W track lies on the axis between the
phase drivers' halves. Two tracks below W pushed the rest of the block,
substrate rail included, 1.0 um down. The block's ground strap to its supply
stack then overlapped the odd driver half's VDDA strap, which runs 0.15 um
above it at the same x, and the ground stack came within 0.3 um of the
supply stack's metal 3.

Fix
---

The delay's tracks now sit above W, at the top of the block's channel, so
the substrate rail keeps its place and the block grows upward. Signoff of sca_channel then passed (zero DRC errors, LVS
matched, extraction, the planted fault, and channel_replay at tt, ss_cold and
ff_hot).
