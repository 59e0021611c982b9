Replica ring
============

The replica is the clock ring that girtrim exists to hold steady: a NAND2
enable gate and 18 inverters at the standard-cell sizes (nand2_2, inv_2) on
VOUT, about 5 fF of wire a stage, and a level shifter that brings the ring's
output up to VIN and drives FREP into 1 pF. The trim procedure only ever sees
FREP, so what matters is how the ring's frequency moves with VOUT and with
temperature on the real regulator.

Characterisation
----------------

``make replica-char`` runs ``benches/replica_char.py`` through
``signoff sim characterise/replica.toml`` at tt, ss_cold and ff_hot (the
corners' process, supply and R/C models, each at -20, 27 and 85 C). Every run
is the whole girtrim with its own regulator feeding the ring, loaded by about
1 mA as in the trim bench. The level code (slope 0) is set for a target VOUT
of 1.15, 1.25, 1.30, 1.35 or 1.50 V, the state check of every bench (VOUT
against the design equation, the core current on R_P and its mirrored copy)
is applied with the ring stopped, EN_REP rises at 20 ns, and the ring is read
as described under Reading the ring below, at a 50 ps time step.

The 45 runs in ``doc/replica_characterisation.csv`` are older than that read.
They ran the regulator at no load and counted 30 periods after 0.2 us of
ring. There the ring's current pulled VOUT down by 40 to 70 mV, and the
regulator, in its low gear, recovered by only a few millivolts a
microsecond, so VOUT still moved by up to 11 mV across a window. The table
therefore records the mean VOUT over each window and its drift across it,
and every figure below is taken against that measured VOUT, not the design
value. ``make replica-char`` writes the table from the three corner tables,
and the figures below come from the same runs (``summary`` in
``benches/replica_char.py``). All of it is schematic simulation, with wire
loads estimated. ``make replica-char`` has not been run again with the
present read. Two runs with it at tt, aimed at 1.30 V, read 192.16 MHz at
27 C and 221.63 MHz at 85 C, both at a measured 1.2965 V, within 0.1 mV of
VOUT with the ring stopped, with drifts of 0.03 mV and about a minute of CPU
each (schematic, ``benches/replica_char.py --temps 27 85 --targets 1.30``).

.. list-table:: Ring frequency at a measured VOUT of 1.30 V
   :header-rows: 1

   * - Corner
     - f at 27 C
     - df/dT, -20 to 85 C
     - df/dT, -20 to 27 C
     - df/dT, 27 to 85 C
     - df/dV at 27 C
     - VOUT slope for a flat f
   * - tt
     - 193.0 MHz
     - +0.292 %/C
     - +0.329 %/C
     - +0.261 %/C
     - +0.267 %/mV
     - -1.09 mV/C
   * - ss_cold
     - 144.8 MHz
     - +0.373 %/C
     - +0.420 %/C
     - +0.334 %/C
     - +0.316 %/mV
     - -1.18 mV/C
   * - ff_hot
     - 248.1 MHz
     - +0.195 %/C
     - +0.238 %/C
     - +0.159 %/C
     - +0.222 %/mV
     - -0.87 mV/C

df/dT is relative to the 27 C frequency, and df/dV is the slope between
1.25 and 1.35 V of measured VOUT at 27 C.

What it means for the trim
--------------------------

At 1.30 V the ring runs faster when hot at every corner, by 0.2 to 0.4% a
degree, as the plan expected. Holding its frequency needs VOUT to fall by
0.9 to 1.2 mV a degree, which is what SLOPE_NEG gives: each slope code lowers
VOUT by 0.15 mV a degree, so codes 6 to 8 cover the three corners. The rising
slope (SLOPE_NEG low) stays in the design for rings that slow down when hot,
such as a ring run nearer its threshold.

The sensitivity to temperature falls as the die warms (0.33 against 0.26%/C
at tt), so a straight-line VOUT leaves a bow of a few tenths of a percent.
The trim procedure models the ring with an alpha-power law (``girtrim/law.py``),

    log f = log K + ALPHA log(VOUT - Vth(T)) - m log(T / 300 K)
    + CURVATURE (T - 27 C)(T - 85 C),

with a threshold falling linearly in temperature. It takes K and the
threshold at 27 C from a die's two 27 C readings and the threshold's slope
and m from its two 85 C readings. ALPHA and CURVATURE are stored constants;
the curvature term is zero at 27 and 85 C, so it leaves a die's fit alone and
bends only the extrapolation to -20 C and the points between.

``tools/replica_constants.py`` fits the two constants jointly to the rows of
all three corners from 1.25 V up, each corner with its own K, threshold,
threshold slope and m, and writes ``girtrim/constants.py``: ALPHA = 1.0885
and CURVATURE = -3.84e-6 per C squared, 0.26% rms over 36 runs. The rows aimed
at 1.15 V are left out: there the ss_cold ring runs at 35 to 90 MHz near its
threshold, and with them in, the joint fit missed by 0.65% rms and 2.0% at
worst, against 0.26% rms and 0.63% at worst without them. The trim works
near 200 MHz; only ff_hot at 85 C trims below the fitted rows, at 1.155 V
against the 1.168 V measured in its lowest fitted row. The procedure takes
no corner, so the same constants serve every die; the trim over mismatch
samples is not run yet. Because the constants were fitted over the three
corners, the trim bench at tt, ss_cold and ff_hot is not an independent
test of them.

A one-off script, not kept in the repository, ran the production fit on
each corner's 1.25 and 1.35 V rows at 27 and 85 C and compared its -20 C
prediction with the table's 1.25, 1.30 and 1.35 V rows. The previous
constant (ALPHA = 1.162 from the tt rows alone, no curvature) predicted
2.2 to 3.1% high at tt, 1.7 to 2.0% at ss_cold and 2.2 to 2.8% at ff_hot;
the CI trim bench at ff_hot then read 3.06% against the 2.5% limit. With the
joint constants the same comparison gives +0.4 to +1.3% at tt, -0.1 to
+0.5% at ss_cold and +0.4 to +0.9% at ff_hot.

Reading the ring
----------------

The trim, system and characterisation benches read the replica the same way
(``ring_read`` in ``girtrim/figures.py``). A short run of the ring alone on a
stiff supply, 10 mV below the design VOUT, gives its frequency, which sizes
the window, and its mean supply current. Until EN_REP rises, a stand-in in
the whole-chip deck draws that current from VOUT, in proportion to VOUT, and
it switches off as EN_REP rises. The regulator therefore already carries the
ring when the ring starts. Counting starts at the first rising edge of FREP
0.05 us after EN_REP and covers 10 periods. The state check is made on the
means over those periods, and the drift is the mean VOUT over the last period
minus the mean over the first.

.. list-table:: Rules of a ring read
   :header-rows: 1

   * - Rule
     - Value
   * - Periods counted
     - 10, between rising edges of FREP
   * - Settle before counting
     - 0.05 us, then 0.3 us if the drift rule refuses the first
   * - Largest drift across the window
     - 0.3 mV, about 0.1% of frequency
   * - Slowest ring that counts as running
     - 20 MHz

A bench prints every read with its drift, and a read that drifts more than
0.3 mV after both settles fails the bench with that reason.

Without the stand-in the ring's start pulls VOUT down by 3 to 10 mV at the
1 mA load, and VOUT comes back with a time constant of about 0.1 us. The
table below compares reads of the trim bench's check runs at tt, with the
codes that the trim picks there (level 56, slope 7, falling slope). The
first three rows are trim benches (``signoff sim signoff/girtrim.toml trim
--corner tt``), the earlier read before this one and the present read. The
last two come from a one-off script, not kept in the repository, that ran
the same bench function with other settles and without the stand-in. All are
schematic runs.

.. list-table:: Ring frequency at tt by the way it is read
   :header-rows: 1

   * - Read
     - f at 27 C
     - f at 85 C
     - Largest drift
     - freq_track
   * - 30 periods after 0.2 us, no stand-in
     - 198.44 MHz
     - 197.46 MHz
     - 1.13 mV
     - 0.49%
   * - 10 periods after 0.3 us, no stand-in
     - 198.61 MHz
     - 197.58 MHz
     - 0.20 mV
     - 0.52%
   * - 10 periods after 0.05 us, stand-in
     - 198.94 MHz
     - 197.54 MHz
     - 0.08 mV
     - 0.70%
   * - 10 periods after 0.3 us, stand-in
     - 198.82 MHz
     - 197.61 MHz
     - 0.01 mV
     -
   * - 10 periods after 0.6 us, no stand-in
     - 198.96 MHz
     - 197.58 MHz
     - 0.02 mV
     -

The read after 0.3 us without the stand-in meets the drift rule, but VOUT is
still about 0.4 mV short of its final value there and the 27 C reading comes
out 0.18% low. With the stand-in, the reads after 0.05 us agree with a 0.6 us
settle without it within 0.02%.

Simulation cost
---------------

The whole chip with a running ring costs about 11 ms of CPU a time point. One
microsecond of ring at 27 C, 1.30 V and tt took 331 s of CPU (340 s of wall
time) in ``make ring-time``; the characterisation runs give 210 to 324 s a
microsecond over the corners. This is why the ring runs only in final windows
of a few hundred nanoseconds in the benches, and why the characterisation
stays out of CI.

With the stand-in, a read needs about 0.1 us of ring in place of 0.4 to
0.7 us. The table gives the ngspice analysis time summed over every run of a
bench at tt, and the whole-chip time points. A whole-chip point took 16 to
18 ms of CPU in these runs, on a machine shared with other simulations.

.. list-table:: CPU of the ring benches at tt
   :header-rows: 1

   * - Bench
     - Earlier read
     - Present read
   * - trim (9 whole-chip runs)
     - 31.0 min, 106,100 points
     - 7.8 min, 22,800 points
   * - system (6 cold starts)
     - 16.1 min, 53,200 points
     - 7.4 min, 26,600 points

The trim bench took 7.5 minutes at ss_cold and 7.4 at ff_hot. A bench runs
its ngspice runs two at a time by default, and its ``--jobs`` option in
``signoff/girtrim.toml`` sets the count.
