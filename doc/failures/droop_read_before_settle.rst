Droop frames compared while OUT was moving
==========================================

With the benches' READ moved to the last low half-period of the capture
clock, the droop bench failed at tt with "OUT differs by -1.0 mV at 2.413 us
between the two runs before the short one reads". The limit of that check is
1 mV.

Cause
-----

S4 closes four capture periods after HOLD rises, 38 ns before READ, and OUT
was still settling from it. The short-hold run has breakpoints at READ and at
the start of the readout clock that the long-hold run does not, so the two
runs placed their time points differently through that edge, and the
interpolated difference reached the check's limit. The two frames were the
same circuit up to that instant.

Fix
---

READ now rises one readout period after the clock change, just before the
second rising edge of the readout clock, when OUT has settled. Readout
starts 0.5 us later in every frame bench, about 35 time points. The droop
bench then passed at tt (1.20 mV, signoff sim) and at ff_hot in the CI run
on commit 93cf70c (2.17 mV), both on the reduced extraction of the drawn
channel.
