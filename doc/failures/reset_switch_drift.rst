Amplifier drift after reset release
===================================

The reset switch S3 opens 125 ns before the read window connects a cell, and
in that gap the amplifier runs open loop. With the first S3 (nfet 4 um, pfet
2 um) its charge moved the summing node by about -19 mV at tt, and a hand
run of the amplifier bench showed the output running from 0.65 V to 0.90 V
before the cell connected, on its way to the rail. The plate line, and with it every stored
node of the channel, followed. S3 is now a 1 um nfet with a pfet of equal
overlap and a half-size dummy on the summing node, which is meant to take up
most of the channel charge that the switch leaves there. The drift of that
switch over the gap was later measured on its own (note "Reset switch pfet
charge in the readout gap"), and its pfet was then removed.
