Second read of the drawn channel reads higher
=============================================

The channel_replay bench first read cell 0 and then cell 1, and gave an
odd/even difference of 1.27 mV at tt on the extracted channel against
-0.07 mV on the schematic. Reading the cells in the opposite order gave
-0.48 mV, and a longer bias settling time before capture changed nothing.
On the drawn channel the second read of a pair reads about 0.87 mV higher
than the first, whichever cell it is, while the schematic shows 0.01 mV.
The cause has not been found. The bench now drives two channels that read
the two cells in opposite orders, prints the odd/even difference of their
mean (0.40 mV at tt) and the order effect itself (order_mv), and the open
question is listed in signoff/pending.
