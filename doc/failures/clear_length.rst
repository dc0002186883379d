Clear too short at the slow corners
===================================

The first cut of the shorter clear held CLR for 6 capture periods (300 ns at
20 MHz). The clear bench, every cell holding 1.2 V, showed the storage nodes
and the summing node within 1 mV of VREF after 36 ns at ff_hot, 73 ns at tt,
93 ns at fs and 24 ns at ss_cold, but not within the 300 ns at ss_hot, where
they reached 1 mV only 301 ns into the clear (`signoff sim` of the clear bench on
the reduced extraction, with the CLR length swept by `--at clear_off`).

Cause
-----

When every cell turns on, S2 pulls the top plates to VREF within a few
nanoseconds, and the cells lift the plate line by the charge they held. The
amplifier must then pull the plate line back through S4, against S2 on its
own summing node through S3, so its loop gain is a fifth of the follower's.
At ss_cold the plate line was still 204 mV high at the end of a 300 ns clear
and the summing node 0.73 mV off, and at ss_hot the summing node, which S3
ties to the slow output, set the 301 ns.

Fix
---

CLR is held for 14 periods (700 ns), twice the worst settling time, and the
project row clear_settle (at most 350 ns) holds the margin at every corner.
The plate line itself is set to VIN by S1 at the arming edge, so only its
effect on the summing node is judged. The whole clear is 17 periods, and the
wake-up figure stays at 0.92 to 0.93 us (CI run on commit 93cf70c).
