Benches behind the recorder's wiring
====================================

The one-channel frame wired the sequencer, bias, multiplexer and buffer
around channel 0 by hand and carried only four of the recorder's estimated
wire loads (CAP, TRK, RDO and CLR). Those of SEL0 to SEL31, TST, CLK, VREF,
VTEST, the channel outputs and the multiplexer output were missing. The
noise bench had its own copy of the output path without the loads of the
channel and multiplexer outputs, VREF and VTEST. The bias start-up bench
loaded the bias with diode-connected copies of the receiving devices, which
lacked the amplifiers' mirror gates and the power-down clamps on IBIAS and
IB. A change to the top or to a cell would have left these benches behind
without any error.

The recorder's part other than the channels is now one subcircuit in
cells/gigue_echo.sp (gigue_echo_shared, with the bias and output path as
gigue_echo_analog). The top and the one-channel frame instantiate it, and
the noise bench instantiates the bias and output path. The start-up bench
loads the bias with the amplifier and buffer subcircuits.

Netlists of the whole recorder flattened by a script are the same before
and after (2,515 elements, with the new hierarchy levels taken out of the
names). The one-channel frame differs by the 41 added wire-load capacitors
alone, and the noise bench by 7. The wake bench, whose netlist is
unchanged, settled in 1.707 us before and 1.705 us after at tt. The runs
below, all on the schematic and at tt unless stated, show the effect of the
added loads and of the new start-up loads.

- Hand runs of the first 6 us of the linearity deck, one channel: the held
  top plates of cells 0, 16 and 31 moved by at most 0.13 mV and OUT at 6 us
  by 0.02 mV. Two runs of the same netlist written in a different order
  differ by up to 0.07 mV there.
- `signoff sim` of the linearity bench: 0.110 % before, 0.096 % after. The
  old deck with the 41 capacitors added by hand, the same netlist in another
  order, gave 0.083 %, so the change lies within the scatter that the
  solver's ordering alone gives.
- `signoff sim` of the noise bench: 0.507 mV before, 0.501 mV after, the
  reset term falling from 324 uV to 316 uV, and 0.525 mV before,
  0.519 mV after at ss_hot.
- `signoff sim` of the start-up bench: 61.2 ns before, 60.3 ns after. A run
  of the bench with four whole channels as loads gave 60.0 ns and took
  5 min 20 s against 11 s. At the other corners the same bench went from
  82, 53, 42 and 62 ns to 77, 89, 42 and 60 ns (ss_cold, ss_hot, ff_hot and
  fs).
