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
1 mA as in the trim bench. The codes are set for a target VOUT of 1.12, 1.19,
1.26, 1.33, 1.40 or 1.47 V. The first five are levels 42, 47, 52, 57 and 62
at slope 0. Level 63 gives only 1.414 V, so the 1.47 V runs take a rising
slope code on levels 61 to 63. The targets cover every VOUT at which a die is
read or runs, from about 1.14 V (the fast corner, hot) to 1.46 V (the slow
corner at -20 C). The state check of every bench (VOUT against the design
equation, the core current on R_P and its mirrored copy) is applied with the
ring stopped, EN_REP rises at 20 ns, and the ring is read as described under
Reading the ring below, at a 50 ps time step.

The 54 runs in ``doc/replica_characterisation.csv`` come from ``make -j1
replica-char`` of 2026-12-24 with that read, and all of it is schematic
simulation with wire loads estimated. Every run was read after the first
settle of 0.05 us, with VOUT drifting by 0.094 mV at most across its window
and lying within 0.11 mV of VOUT with the ring stopped. Measured VOUT sits 2.4
to 6.0 mV below the design equation, so the figures below are taken against
the measured VOUT. A run took 32 to 123 s of CPU, and a corner 14 to 17
minutes. ``make replica-char`` writes the table from the three corner tables,
and the figures below come from the same runs (``summary`` in
``benches/replica_char.py``).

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
     - 192.9 MHz
     - +0.300 %/C
     - +0.341 %/C
     - +0.266 %/C
     - +0.277 %/mV
     - -1.08 mV/C
   * - ss_cold
     - 144.2 MHz
     - +0.382 %/C
     - +0.429 %/C
     - +0.345 %/C
     - +0.332 %/mV
     - -1.15 mV/C
   * - ff_hot
     - 247.7 MHz
     - +0.199 %/C
     - +0.237 %/C
     - +0.168 %/C
     - +0.227 %/mV
     - -0.87 mV/C

df/dT is relative to the 27 C frequency, and df/dV is the slope between
1.25 and 1.35 V of measured VOUT at 27 C. Both read the runs at 1.30 V and
1.30 V plus or minus 50 mV by interpolating log f between the runs on either
side.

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

``tools/replica_constants.py`` fits the two constants to the rows of all
three corners the way production uses them, and writes
``girtrim/constants.py``. For a trial ALPHA, each corner's K, threshold,
threshold slope and m come from its rows at 27 and 85 C alone, as a die's
come from its readings there. CURVATURE is then the least-squares value for
what those corner fits miss at -20 C. The curvature shape is zero at 27 and
85 C, so it enters linearly and moves no corner's fit. ALPHA is searched for
the smallest misses over every row. The fit gives ALPHA = 1.0275 and
CURVATURE = -4.39e-6 per C squared, 0.57% rms and 1.95% at worst over 39
runs. The worst misses are the fast corner's -20 C rows below 1.20 V, where
no die runs.

Only rows from 100 to 300 MHz enter the fit, half to one and a half times
the trim's target of 200 MHz. Production reads a die between about 150 and
260 MHz and runs it within a few percent of 200 MHz. Below the band the slow
corner nears its threshold when cold (31 MHz at 1.11 V and -20 C), and above
it the fast corner flattens (338 MHz at 1.47 V and 27 C, only 11% above its
1.40 V run). Neither shape is one the law needs to follow.

The earlier fit let each corner's four parameters follow all three
temperatures. On the present table, with rows from 100 MHz, it gave
ALPHA = 0.980 and CURVATURE = -3.30e-6 and a lower 0.43% rms, but each
corner's threshold slope and m had taken up part of its -20 C rows, which a
die's fit never sees. A one-off script, not kept in the repository, ran the
procedure on readings interpolated from the table (log f through the three
nearest runs) with both pairs of constants. With the earlier fit the fast
corner chose slope 6, which the table puts at -3.25% at -20 C. With the
present fit it chose slope 7, at -0.95% at -20 C and -1.90% at 85 C. tt and
ss_cold chose the same codes with both. The choice at ff_hot is close
either way, because a straight VOUT leaves that corner bowed by about 1% at
each end.

The procedure takes no corner, so the same constants serve every die. The
trim over mismatch samples is not run yet. Because the constants were fitted
over the three corners, the trim bench at tt, ss_cold and ff_hot is not an
independent test of them.

Trim procedure
--------------

``girtrim/trim.py`` reads a die's FREP at slope code 0, where VOUT is 3 VSET
and flat, in two rounds.

.. list-table:: Readings of one die
   :header-rows: 1

   * - Round
     - Temperature
     - Level codes
     - Result
   * - First
     - 27 C, then 85 C
     - 50 and 60 (1.229 and 1.371 V)
     - provisional codes
   * - Second
     - 85 C, then 27 C again
     - two levels placed from the provisional codes
     - the die's fit and its codes

A level that the second round shares with the first is not read again. From
the provisional codes the procedure works out the VOUT that the die would run
at from -20 to 85 C. The lower level is the highest code whose flat VOUT lies
at or below the lowest of that range, and the upper level the lowest code at
or above its highest. At tt, for example, level 56 with slope 7 falling runs
from 1.253 V at 85 C to 1.364 V at -20 C, so the die is read again at levels
51 (1.243 V) and 60 (1.371 V). Levels closer than 6 codes (86 mV) are
widened about their middle, because the threshold comes from the ratio of
the two readings, and two close readings leave it at the mercy of either
one's error. The die's fit then interpolates the law in VOUT at 27 and 85 C,
and only the -20 C end is extrapolated, in temperature.

The level is chosen for 200 MHz at 27 C. The level code sets a die's speed
and the slope code its flatness, and one target keeps every die's readout
clock near one frequency. 200 MHz is the typical ring near the middle of the
level code (level 56, 1.314 V), so that the fast corner finds its level lower
down (level 49) and the slow corner at the top (level 63).

The level search takes the code whose predicted 27 C frequency lies nearest
the target. A die too slow to reach 200 MHz at level 63 therefore gets level
63 and runs slower, and a die too fast at level 0 gets level 0 and runs
faster. Slope and polarity are still chosen for the flattest frequency at
that level, and freq_track is taken against the die's own 27 C frequency, so
the flatness does not depend on reaching the target. At the top code the
placed pair stops at level 63, and the VOUT that the die uses when cold lies
above its upper reading. At ss_cold, level 63 with slope 6 falling runs at
1.457 V at -20 C, 42 mV above the top reading, and that end rests on the law
alone.

The trim bench (``signoff sim signoff/girtrim.toml trim``) runs the
procedure on the whole chip and then checks the chosen codes at -20, 0, 27,
55 and 85 C. With the constants above it gave the figures below, from the
schematic, in run folders ``trim3/trim_tt``, ``trim3/trim_ss_cold`` and
``trim3/trim_ff_hot``. Every read came after the first settle, with drifts of
0.086 mV at most.

The trim and characterisation benches read the ring at a 50 ps time step,
and that step is not converged. At tt, 1.30 V and 27 C it reads the ring
0.7% slow against a 10 ps step, and no other temperature or VOUT was
compared. Its error changes with temperature and VOUT, so it does not cancel
in the ratio to the 27 C frequency, and the freq_track figures here and in
the README read low at ff_hot because of it.

.. list-table:: Trim bench with placed levels
   :header-rows: 1

   * - Corner
     - Levels read again
     - Codes (level, slope, polarity)
     - Predicted
     - freq_track
     - f at 27 C
   * - tt
     - 51 and 60
     - 56, 7, falling
     - 0.99%
     - 0.72%
     - 198.98 MHz
   * - ss_cold
     - 57 and 63
     - 63, 6, falling
     - 1.55%
     - 0.52%
     - 198.83 MHz
   * - ff_hot
     - 44 and 53
     - 49, 7, falling
     - 1.72%
     - 1.92%
     - 197.03 MHz

The codes are the ones that the first reading alone would have chosen, so
freq_track is where it stood. What moved is the prediction at 85 C, where
the fast corner runs below the first reading's levels. The table below puts
the check runs' deviations from 27 C beside the law's prediction from the
placed levels and from levels 50 and 60, both worked out from the same
bench's readings.

.. list-table:: Deviation from 27 C, measured and predicted
   :header-rows: 1

   * - Corner
     - 85 C measured
     - 85 C, placed
     - 85 C, 50 and 60
     - -20 C measured
     - -20 C, placed
     - -20 C, 50 and 60
   * - tt
     - -0.72%
     - -0.44%
     - -0.55%
     - -0.09%
     - -0.99%
     - -0.88%
   * - ss_cold
     - -0.11%
     - +0.11%
     - +0.17%
     - -0.45%
     - -1.55%
     - -1.57%
   * - ff_hot
     - -1.91%
     - -1.72%
     - -1.14%
     - -0.93%
     - +0.24%
     - -0.31%

At 85 C the placed levels bring the fast corner's prediction from 0.77 to
0.19 points of the measurement. At -20 C, which no reading reaches, the law
misses by about 1 point at every corner, high at ff_hot and low at tt and
ss_cold, because one stored curvature serves all three. The margins are
small. At ff_hot the procedure predicted 1.72% for slope 7 against 2.02% for
slope 6, and at ss_cold 1.55% for slope 6 against 1.81% for slope 7.

The same bench was run once at four crossings of the specification's ranges
outside the locked corners (``signoff sim signoff/crossings.toml trim``,
schematic, run folders ``trim3/trim_x_`` and the crossing's name). Each
crossing took the codes of its locked neighbour.

.. list-table:: Trim bench at the crossings
   :header-rows: 1

   * - Crossing
     - Codes
     - 85 C, measured
     - 85 C, placed
     - 85 C, 50 and 60
     - freq_track
   * - ff_hot_low (ff, 1.71 V, low passives)
     - 49, 7, falling
     - -2.58%
     - -1.36%
     - -0.61%
     - 2.58%
   * - ff_high_rc (ff, 1.80 V, high passives)
     - 49, 7, falling
     - -1.99%
     - -1.66%
     - -1.08%
     - 1.99%
   * - ss_low_rc (ss, 1.80 V, low passives)
     - 63, 6, falling
     - -0.16%
     - +0.20%
     - +0.17%
     - 0.29%
   * - ss_cold_typrc (ss, 1.71 V, typical passives)
     - 63, 6, falling
     - +0.07%
     - +0.23%
     - +0.24%
     - 0.63%

At ff_hot_low the placed levels halve the 85 C prediction's error, but the
row is still missed. The readings at slope 0 agree with ff_hot within 0.6%
and their VOUT within 1.2 mV. With slope 7 falling, however, VOUT at 85 C
sits 11.0 mV below the design equation against 7.1 mV at ff_hot and 5.3 mV
at slope 0, and those 3.9 mV take about 1% off the 85 C frequency. The
procedure reads only at slope 0, so it cannot see the slope DAC's error at
the low supply (Design failures, Trim at ff, 1.71 V).

The bench reads at most 13 whole-chip runs in place of 9, four for each
round of readings and five checks. At tt the two rounds share level 60, so
it reads 11.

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
time) in ``make ring-time``; the characterisation's 27 C runs nearest 1.30 V
give 301 to 504 s a microsecond over the corners, where the short window
makes the time before the ring starts count for more. This is why the ring runs only in final windows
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
   * - trim (9 whole-chip runs, levels 50 and 60 only)
     - 31.0 min, 106,100 points
     - 7.8 min, 22,800 points
   * - trim (11 whole-chip runs, placed levels)
     -
     - 7.7 min, 28,200 points
   * - system (6 cold starts)
     - 16.1 min, 53,200 points
     - 7.4 min, 26,600 points

With levels 50 and 60 only, the trim bench took 7.5 minutes at ss_cold and
7.4 at ff_hot. With the placed levels it takes 13 whole-chip runs at both,
11.0 and 10.4 minutes and 33,900 and 32,600 points (run folders
``trim3/trim_ss_cold`` and ``trim3/trim_ff_hot``). A bench runs
its ngspice runs two at a time by default, and its ``--jobs`` option in
``signoff/girtrim.toml`` sets the count.
