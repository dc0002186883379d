Second read of the drawn channel read higher
============================================

The channel_replay bench first read cell 0 and then cell 1, and gave an
odd/even difference of 1.27 mV at tt on the extracted channel against
-0.07 mV on the schematic. Reading the cells in the opposite order gave
-0.48 mV, so the second read of a pair came out about 0.87 mV higher than the
first, whichever cell it was, while the schematic showed 0.01 mV.

In readout both phase lines rise for every cell, and in each idle cell the
node between XMN1 and XMN2 was charged from ENB for the first time. That node
had its own metal 2 track, whose contacts crossed REFL, 0.087 fF a cell.
Removing those capacitors from the extracted netlist took the effect down to
0.15 mV. XMN1 and XMN2 are now drawn as one diffusion with the middle node
uncontacted, and the same bench gives an order effect of 0.00 mV and an
odd/even difference of -0.15 mV at tt, extracted. The bench still reads the
two cells in both orders on two channels.
