Plate-line clamp conducting in range
====================================

The first plate-line clamp set its onset with a standard nfet replica at
1 uA, which put the replica node at 0.60 V instead of about 0.45 V. The clamp
then sourced microamperes into the plate line at 0.65 V, the amplifier had to
sink them through its reset loop, and the channel held its plate and
reference lines at 0.70 V instead of VREF in HOLD. Low-threshold replica
devices in weak inversion now put the onset near 0.43 V at tt, and the clamp
carries 8 nA at VREF (a hand operating point of the noise bench's
netlist in its reset configuration). The clamp is correspondingly weak below its onset, so the
overload case of the first design review still needs its own bench.

That bench showed the weak clamp moving other samples by up to 187 mV at
ff_hot, and the clamp was replaced by one referenced to VREF with an upper
limit beside it. The design failure note "Input overload moved the other
samples" describes both.
