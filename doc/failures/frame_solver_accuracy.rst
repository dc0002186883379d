Frame solver and its accuracy
=============================

The first frame benches ran on KLU with device bypass. Under KLU, ngspice 45
took 17 to 31 Newton iterations a time point on these netlists against 3.4
to 3.8 under the default Sparse 1.3 solver, and a held top plate drifted by
tens of millivolts (cell 31 of the one-channel frame moved about 74 mV
between 4.5 and 12 us at tt). The 1.14 % nonlinearity reported at ff_hot
came from that drift. Every transient of the recorder now runs on Sparse.

Device bypass was then judged against a reference. One one-channel frame
(the linearity bench, 0.6 to 1.2 V ramp, tt) was run under each set of
options below and compared with a reference run on Sparse at reltol 1e-4
without bypass. The table gives the largest difference of OUT at the 128
replayed samples, read as the ADC reads them, and of the held top plates of
cells 0, 1, 30 and 31 between 4.3 and 5.4 us (hold, before readout).

.. list-table::
   :header-rows: 1

   * - Options (all Sparse, reltol 1e-3)
     - OUT, largest (rms)
     - Held top plates, largest
     - nonlinearity
   * - bypass, 20 ns maximum step
     - 0.875 mV (0.199 mV)
     - 0.709 mV
     - 0.110 %
   * - no bypass, 20 ns maximum step
     - 0.033 mV (0.009 mV)
     - 0.026 mV
     - 0.119 %
   * - no bypass, 100 ns maximum step
     - 0.029 mV (0.008 mV)
     - 0.026 mV
     - 0.119 %
   * - no bypass, 100 ns maximum step, 2 ns readout clock edges
     - 0.040 mV (0.012 mV)
     - 0.026 mV
     - 0.118 %
   * - the same with a pivot threshold (pivrel) of 1e-6
     - 0.040 mV (0.012 mV)
     - 0.026 mV
     - 0.118 %

The reference itself gave a nonlinearity of 0.119 %. The tightest rows that
the frame benches judge are replay_typical (3 mV) and, on the pedestal bench,
the odd/even stretch row (1 mV), so the options must keep the error under
0.1 mV. Bypass misses that by a factor of nine, because it skips a device
whose terminal voltages moved by less than reltol, about 1 mV here, and the
amplifier's settling is made of such steps. The frame benches therefore run
on Sparse without bypass, with a 100 ns maximum step, 2 ns edges on the
readout clock and a pivot threshold of 1e-6 (all runs `signoff sim signoff/gigue_echo.toml linearity
--corner tt` on copies of the benches that also saved the four top plates,
all on the schematic).
