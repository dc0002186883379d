Input overload moved the other samples
======================================

The overload bench drives channel 0's input through its 50 ohm source to
0 V, and in a second run to VDDA, for 100 ns in the middle of capture, and
compares every replayed sample taken outside that window with a reference
frame. With the first plate-line clamp (onset near 0.43 V, a single
follower of 2 uA at onset) the samples moved by up to 187 mV for the input
at 0 V and 12.4 mV for the input at VDDA (ff_hot, schematic, runs of the
bench's three decks by hand with the top plates saved). The node waveforms
show three mechanisms, none of them in the amplifier or in S2.

1. In capture the plate line followed the input down to 7 mV. A cell that
   held 1.2 V then had its top plate at -0.46 V, where its off nfet and its
   drain junction conduct microamperes, and it lost 190 mV within the
   100 ns. The reference line was kicked by up to 73 mV at the edges of the
   overload and was back at VREF before the next cell outside the window
   sampled.
2. In readout the overloaded cells stored about 0 V, so the amplifier drove
   the plate line down to 0.31 V while they were read. Every other cell's
   top plate follows the plate line, so cell 25, which holds 1.09 V, sat at
   -0.17 V for those 8 us. Cells 25 and 26 (1.09 and 1.16 V) were sampled
   after the overload and still lost 7 and 35 mV.
3. The cells sampled during the overload to VDDA stored 1.98 V. In hold and
   whenever a low sample is read their top plates are below VSS (-0.42 V
   at the end of capture), and they draw charge from the summing node while
   other cells are read. The lowest sample (0.58 V, cell 9) moved 12.4 mV.

A sample stored outside about 0.52 to 1.3 V therefore disturbs the others
at ff_hot, both during the overload and for the whole readout. The clamp
now sets that range in capture and is off in readout and hold.

* The lower clamp's onset is referenced to VREF. Its replica (XMCA) runs at
  1 uA with its source at VREF, and the sense device XMCL trips at 24 times
  the replica's current density, about 0.55 V at every corner. Once XMCL
  draws more than XMCS supplies, node X falls and the pfet XMCU sources up
  to 4 mA into the plate line, which holds it at 0.53 V against the input
  at 0 V through S1 at ff_hot (0.30 V at ss_cold, where nothing leaks).
* The upper limit senses the plate line against VREF with a low-threshold
  pfet (XMHS) biased by XMHB, and the nfet XMHN sinks up to 3 mA. It holds
  the plate line at 1.30 V at ff_hot in the overload bench, and the DC
  sweep gives up to 1.44 V at ss_cold.
* Both are switched off outside capture (XMCP pulls VG low, XMHT opens the
  sense path), because in readout any current on the plate line loads the
  amplifier's output.

Two hazards were found on the way. With XMCU at L=0.15 it leaked 0.4 uA into
the plate line at ff_hot with its gate at VDDA, and at L=0.18 it leaks 2 nA
(DC sweeps of the clamp alone, switched off).
In the first full-frame run of the new clamp the input at 0 V moved a cell
holding 1.2 V by 3.6 mV, all of it in the first nanosecond, before the
clamp turned on, while the plate line dipped to 0.04 V. The falling plate
line pulled VG down through XMCL's gate capacitance, so XMCL turned on
late. A 200 fF capacitor on VG and a wider XMCL (trip current 14 uA
instead of 10 uA) raise the dip's floor to 0.14 V and cut that cell's change
from 5.2 mV to 0.27 mV, in a transient at ff_hot of the clamp with S1, the
50 ohm source and one cell holding 1.2 V.

The table below gives the bench's figures at ff_hot on the schematic. The
first two lines come from the bench's three decks run by hand with the top
plates saved, the last from ``signoff sim signoff/gigue_echo.toml overload
--corner ff_hot``.

.. list-table::
   :header-rows: 1

   * - Clamp
     - Input at 0 V, largest change (cell)
     - Input at VDDA, largest change (cell)
     - Plate line held at
   * - first clamp, onset near 0.43 V, no upper limit
     - 187 mV (1)
     - 12.4 mV (9)
     - 0.007 V and 1.98 V
   * - VREF-referenced clamp tripping at 10 uA, no capacitor on VG, upper limit
     - 3.63 mV (1)
     - 0.24 mV (0)
     - 0.51 V and 1.30 V
   * - as committed
     - 0.30 mV (26)
     - 0.24 mV (1)
     - 0.52 V and 1.30 V

The plate line still dips to 0.17 V for a few hundred picoseconds at the
falling edge of the input and reaches 1.95 V at the rising one, before the
clamp and the limit take over. The cell sampled 12.5 ns after the overload
to VDDA reads 12.8 mV low, because the limit takes about 20 ns to release.
The bench counts that cell in the overload window.

The clamp no longer loads the plate line in readout, and the nonlinearity
fell at every corner it was run at. The figures below come from
``signoff sim`` of one bench at one corner each, on the schematic. The
earlier figures are those of the CI run with the first clamp.

.. list-table::
   :header-rows: 1

   * - Row
     - First clamp
     - Clamp and limit as committed
   * - nonlinearity at tt
     - 0.113 %
     - 0.046 %
   * - nonlinearity at fs
     - 0.465 %
     - 0.054 %
   * - nonlinearity at ff_hot, ss_cold, ss_hot
     - at most 0.465 %
     - 0.069 %, 0.147 %, 0.079 %
   * - powerdown_current at tt
     - 0.079 uA
     - 0.079 uA
   * - readout_power at tt
     - 0.649 mW
     - 0.662 mW
   * - wake_up at tt
     - 1.669 us
     - 1.675 us
   * - noise at tt
     - 0.501 mV
     - 0.499 mV
   * - droop at ff_hot
     - 2.41 mV
     - 2.41 mV
