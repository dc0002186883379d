Upper plate-line limit conducting in range at 1.62 V
====================================================

Fault
-----

The first upper limit sensed the plate line with a low-threshold pfet
(XMHS, W=1 L=1) whose gate was on VREF, whose source was on PL and whose
n-well was on VDDA, against a fixed sink of about 0.15 uA mirrored from
IBIAS. Its threshold then carried the body bias VDDA - PL, so its onset
moved with VDDA and with the transistor corner. At 1.62 V and 70 C with
fast nfets the body bias at PL = 1.2 V is only about 0.4 V, the sense
device carried more than the sink, the sense node Y rose to about 0.65 V,
and XMHN drew current from the plate line while the input was still inside
its range.

DC sweeps of the schematic channel in capture, VIN through 100 ohm, at each
crossing of 1.62 and 1.98 V, 0 and 70 C and tt, ss, ff, sf and fs (ngspice
decks written for this change and not kept), put the first design's onset,
where PL falls 1 mV behind VIN, at 1.15 V (fs, 70 C, 1.62 V) to 1.52 V (sf,
0 C, 1.98 V), and PL 8.6 mV (ff) and 30.7 mV (fs) below a 1.2 V input at
70 C and 1.62 V.

Why the benches missed it
-------------------------

The nonlinearity bench's ramp reaches 1.2 V only at the last cell, and the
limit needs about 100 ns at the top of the range before Y turns XMHN on, so
that bench read 0.40 % at ff, 70 C, 1.62 V. CI ran ff only at 1.98 V, where
the limit stays off. The held-level bench (benches/held_levels.py) holds the
input at each of six levels from 0.6 to 1.2 V through the whole capture and
fits a line to the replays of cells 0 and 1. On the extracted channel of
commit ef12d7d it read 1.44 % at ff, 70 C, 1.62 V (signoff sim,
held_levels), against at most 1 %.

Fix
---

The limit now compares twins without body bias. The reference XMHR
(pfet_01v8_lvt, W=1 L=1) has its source and n-well on VREF and its gate on
PD. The sense device XMHS is two fingers of the same device, with source
and n-well on PL and gate on VREF, so at PL = 2 VREF each finger carries the
reference's current at every corner, temperature and supply. A mirror
(XMHD to XMHB, L = 0.5 um) sinks 2.5 times the reference's current from Y.
XMHN is a low-threshold nfet of 32 um, XMHO holds Y low outside capture,
and IBIAS no longer feeds the limit.

Attempts
--------

Each sizing was judged by the overload bench (VIN at VDDA for 100 ns,
largest change of another sample) against the first design's figures on
the schematic: 0.159 mV at tt (PL held at 1.363 V) and 0.265 mV at ff_hot
(1.297 V).

.. list-table::
   :header-rows: 1

   * - Sizing (sense, reference, mirror, XMHN)
     - Overload to VDDA, largest change (PL held)
   * - one finger W=1 L=2 each, ratio 2, mirror L=1, XMHN W=16
     - tt 2.20 mV (1.42 V), schematic
   * - one finger W=1 L=1 each, ratio 2
     - tt 1.37 mV (1.42 V), schematic
   * - sense four or six fingers of W=1 L=2 against one, ratio 2 a finger
     - tt 3.28 and 2.58 mV (1.42 V), schematic
   * - one finger W=1 L=1 each, ratio 1.5, mirror L=1
     - tt 0.194 mV (1.38 V), schematic; tt 0.53, ss_hot 6.42 and ff_hot
       6.19 mV (1.39, 1.38 and 1.44 V), reduced extraction
   * - sense two fingers, ratio 1.5 a finger, mirror L=0.5
     - ss_hot 0.236 mV, schematic (1.65 mV with the mirror at L=1);
       tt 0.455, ss_hot 0.763 and ff_hot 5.06 mV (1.38, 1.37 and 1.43 V),
       reduced extraction
   * - the same with XMHN a low-threshold nfet of 16 um, or a standard one
       of 32 um
     - ff_hot 1.95 and 1.83 mV (1.37 V), schematic
   * - the same with XMHN a low-threshold nfet of 32 um
     - ff_hot 0.918 mV (1.35 V), schematic
   * - that, with ratio 1.25 a finger (adopted)
     - ff_hot 0.262 mV (1.31 V), schematic

Three things set the change. A cell that holds 0.6 V has its top plate
about 50 mV above PL during the overload, so the first nanoseconds at VDDA
count: at ss_hot the sense's current less the sink charges Y, and a mirror
at L = 1 um put enough drain and overlap capacitance on Y, and kicked the
mirror's gate enough as Y rose, to keep PL at VDDA for 12 ns. The cells that
sample during the overload store the held level H, and while a 0.6 V
sample is read their top plates sit near 1.25 V - H, below VSS, where they
draw charge from the summing node (design review R2-3); at ff_hot this
needs H near 1.3 V. And H lies above the onset by as much as the sense
loses when Y rises: a standard XMHN of 16 um needs Y near 1 V to sink the
ff_hot overload current, which takes the sense out of saturation, and the
low-threshold one of 32 um needs about 0.6 V.

The twins sit in moderate inversion at a source-gate voltage of VREF, so
their current rises slowly with PL, and the ratio trades the margin below
the onset against the held level. A trial reported with the fault made XMHS
a standard-threshold pfet with its well on VDDA: it removed the error at ff,
70 C, 1.62 V but no longer limited PL at ss_cold, and a standard-threshold
reference carried 0.1 nA at 0 C, too little to hold Y.

Cost
----

At the adopted ratio the margin is smallest at the kit's fs corner and 70 C:
there the reference works with 0.16 V across it, each sense finger carries
more than it at 1.2 V, the limit takes 4.7 uA from the input at 1.2 V and Y
reaches 0.3 V at 1.22 V (DC sweep of the schematic, VIN through 100 ohm).
The reference draws up to 2.4 uA from VREF while the channel is awake.

Result
------

On the reduced extraction of the adopted layout the held-level
nonlinearity was 0.102 % at ff, 70 C, 1.62 V and at most 0.165 % over the
four crossed corners (make crossed), and the overload bench moved another
sample by at most 0.48 mV with the input at VDDA, at ff_hot (signoff sim,
ff_hot and ss_hot). The README gives the figures of the CI run at the five
corners.
