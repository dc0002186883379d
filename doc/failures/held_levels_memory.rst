Held-level frames ran the CI machine out of memory
==================================================

The first held-level bench ran its six one-channel frames at once, each in
a fresh ngspice. A frame takes up to 1 GB (ngspice's own counter of its
program size), and the recorder's sign-off runs the bench at seven corners
beside the burst (2.2 GB a corner) and the overload and pedestal frames.
In the first ``.ci/run`` of commit 86749b5 the 24 GB machine ran out of
memory and the kernel killed ngspice runs of held_levels (tt, ss_hot,
ff_hot), overload (tt), burst (ss_cold) and power (exit code -9), so those
rows gave no value and the sign-off failed. Earlier ``signoff sim`` runs of
the bench, one or two corners at a time outside CI, had not shown it.

benches/fresh_runs.py now takes a bound on the frames that a command bench
runs at once, and the held-level bench runs one frame at a time with a
40 minute time-out. The frames cost the same CPU; only their memory at
once is bounded.
