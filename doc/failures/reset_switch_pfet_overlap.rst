Reset switch pfet charge in the readout gap
===========================================

In readout S3 opens on a rising CLK edge and the read window connects the
next cell on the following falling edge, so the amplifier runs open loop for
125 ns. benches/amp_gap.sp drives the whole sca_channel, with its bias,
multiplexer and buffer, through that edge sequence and prints the drift of
AOUT over the gap. With S3 as a 1 um nfet, a 1 um pfet and a half-size nfet
dummy, the summing node rose by about 0.9 mV when S3 opened and the output
drifted as listed below (schematic, `signoff sim` of the amp_gap bench at
each corner).

========  ==============
Corner    Drift (mV)
========  ==============
tt        -15.7
ss_cold   -10.5
ss_hot    -13.1
ff_hot    -24.5
fs        -13.2
========  ==============

At VREF the pfet of S3 is nearly off, so it adds little channel charge, but
its gate overlap still couples the rising S3B edge onto the summing node. The
dummy already cancels the nfet's overlap and its half of the channel charge,
so the pfet's overlap was left over. S3 is now the nfet and its dummy alone.
The drift is -0.38 mV at tt, 0.07 mV at ss_cold, 0.00 mV at ss_hot,
-1.08 mV at ff_hot and 1.09 mV at fs (the same bench and runs), and the phase
margin of the amplifier bench stays between 82 and 86 degrees at the five
corners.

The bench later took the bias, multiplexer and buffer through the recorder's
own shared part, with its estimated wire loads. It then gave 0.46, 0.03,
0.03, 1.28 and 0.96 mV at tt, ss_cold, ss_hot, ff_hot and fs (schematic,
`signoff sim` of the amp_gap bench at each corner).
