Output glitch at the end of the clear
=====================================

The wake bench's figure (1.72 us at ss_cold and 1.69 us at ff_hot in the
last CI run) was set by a glitch on OUT about 1.65 us after PD fell, not by
the bias start-up. The glitch comes at the end of the sequencer's clear,
where CLR and RDO fall on the same CLK edge. S4 opened and S2 opened after
two gates, while the phases, four gates further on, turned all 32 cells off
at once. The cells' channel charge reached the reference line after S2 had
let it go, so only the amplifier held it, through S3. In a one-channel hand
run of the wake deck at tt (schematic), the reference line and AOUT fell by
about 0.28 V and recovered in 15 ns, the floating plate line fell 0.22 V to
the clamp's onset, and OUT dipped 58 mV and came back within 2 mV of its
final value 1.70 us after the release.

S2 now takes CLR through two slow inverters, so it opens about 2 ns after
CLR falls and holds the reference line at VREF while the cells turn off. The
plate line still floats at that moment, so the top plates' share of the
charge moves the plate line alone, and S1 sets it to VIN at the arming edge
two periods later. In one-channel hand runs the reference line then dips by
5 mV at tt and by 160 mV at ss_cold, for under 3 ns in both, and AOUT by
17 mV and 53 mV for about 2 ns.

What is left is the charge of S4 itself, which opens on the same edge
while S2 and S3 are both closed, so the amplifier recovers through a
feedback factor of about 0.2 (S2's 600 ohm against S3's 2.5 kohm). A one-channel hand run at ss_cold with S4 opened
2 ns ahead of the cells showed S4 alone moving AOUT by 39 mV. Through the
buffer this is a dip of 2.0 to 2.4 mV on OUT (one-channel hand runs at tt
and ss_cold), just outside the 2 mV band, so the wake figure is still set
by the end of the clear. The whole recorder gives the figures below
(`signoff sim` of the wake bench, schematic), which leave about 0.33 us
against the 2 us of the wake-up row.

========  ===============
Corner    Wake-up (us)
========  ===============
tt        1.669
ss_cold   1.675
ff_hot    1.667
========  ===============

The clear ends 32 CLK periods after the reset synchroniser releases, so this
margin holds only for the 20 MHz CLK of capture. The clamp, S4 and the
buffer's settling were not changed here.

The clear was later cut to 17 CLK periods, with CLR held for 14 of them, so
that it ends 0.9 us after PD falls. The clear bench shows the storage nodes
and the summing node within 1 mV of VREF 25 to 301 ns into the clear over
the corners (301 ns at ss_hot), and the wake-up figure of the whole recorder
is 0.92 to 0.93 us at every corner (CI run on commit 93cf70c).
