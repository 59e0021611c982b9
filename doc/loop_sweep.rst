Loop phase margin over the load
===============================

The regulator's loop is opened in the feedback path, between the divider tap
FB and the error amplifier's FB input, with Cc, the boost and every other
internal loop closed. The loop bench reads it at 0, 0.1, 1 and 3 mA in both
polarities for the row phase_margin. ``make pm-sweep`` reads it at 25 loads
from 0 to 3 mA in steps of 0.125 mA at every corner, in the falling polarity
at the level nearest 1.30 V and slope 15. One run a corner steps the load,
and every operating point in it, the state record's and each AC run's, comes
from its own 150 us power-up transient at that load (75 power-ups a run),
with 10 points a decade from 1 mHz to 100 MHz. ``tools/pm_sweep_table.py``
turns the runs into the table below.

Above about 0.3 mA the boost loop (GATE, sense copy, boost diode, tail and
sinks) has a gain above one while the regulation loop is open, so the return
ratio at FB is negative at DC with one right-half-plane pole. Its phase is
counted from -180 degrees, and the sweep starts at 1 mHz so that the sign is
read below that pole. The closed loop is stable when the margin is positive.

Results
-------

The figures below come from schematic simulation, the PTAT core's schematic
included, in the runs of ``make pm-sweep`` on 2026-12-24 on the netlists of daaa8be (Cc at 9.8 pF)
(run folder ``build/pm_sweep``). The margin reads 75 to 86 degrees up to
0.25 mA, falls steadily as the boost raises the crossing, and is lowest at
3 mA at every corner, where it reads 62.2 degrees at tt, 61.8 at ss_cold and
61.9 at ff_hot, with the loop crossing at 2.4 to 2.9 MHz.

.. list-table::
   :header-rows: 1

   * - Load (mA)
     - tt PM (deg)
     - tt crossing (MHz)
     - ss_cold PM (deg)
     - ss_cold crossing (MHz)
     - ff_hot PM (deg)
     - ff_hot crossing (MHz)
   * - 0.000
     - 80.1
     - 0.13
     - 83.7
     - 0.08
     - 75.1
     - 0.21
   * - 0.125
     - 86.1
     - 0.14
     - 85.9
     - 0.13
     - 83.9
     - 0.23
   * - 0.250
     - 83.3
     - 0.29
     - 83.4
     - 0.30
     - 83.6
     - 0.28
   * - 0.375
     - 81.1
     - 0.47
     - 81.5
     - 0.46
     - 80.8
     - 0.46
   * - 0.500
     - 79.5
     - 0.62
     - 79.9
     - 0.59
     - 78.8
     - 0.64
   * - 0.625
     - 78.2
     - 0.76
     - 78.5
     - 0.72
     - 77.5
     - 0.80
   * - 0.750
     - 77.0
     - 0.89
     - 77.3
     - 0.84
     - 76.3
     - 0.96
   * - 0.875
     - 75.9
     - 1.02
     - 76.2
     - 0.95
     - 75.2
     - 1.10
   * - 1.000
     - 74.9
     - 1.14
     - 75.0
     - 1.06
     - 74.2
     - 1.24
   * - 1.125
     - 73.9
     - 1.25
     - 74.0
     - 1.16
     - 73.2
     - 1.37
   * - 1.250
     - 72.9
     - 1.36
     - 73.0
     - 1.27
     - 72.3
     - 1.49
   * - 1.375
     - 72.0
     - 1.47
     - 72.0
     - 1.36
     - 71.4
     - 1.61
   * - 1.500
     - 71.2
     - 1.57
     - 71.1
     - 1.46
     - 70.5
     - 1.72
   * - 1.625
     - 70.2
     - 1.67
     - 70.2
     - 1.55
     - 69.6
     - 1.83
   * - 1.750
     - 69.4
     - 1.77
     - 69.3
     - 1.64
     - 68.9
     - 1.94
   * - 1.875
     - 68.6
     - 1.86
     - 68.4
     - 1.72
     - 68.1
     - 2.05
   * - 2.000
     - 67.8
     - 1.96
     - 67.6
     - 1.81
     - 67.3
     - 2.15
   * - 2.125
     - 67.1
     - 2.05
     - 66.8
     - 1.89
     - 66.5
     - 2.25
   * - 2.250
     - 66.3
     - 2.13
     - 66.1
     - 1.97
     - 65.8
     - 2.34
   * - 2.375
     - 65.5
     - 2.22
     - 65.3
     - 2.05
     - 65.2
     - 2.44
   * - 2.500
     - 64.8
     - 2.31
     - 64.5
     - 2.13
     - 64.5
     - 2.53
   * - 2.625
     - 64.2
     - 2.39
     - 63.8
     - 2.20
     - 63.8
     - 2.62
   * - 2.750
     - 63.5
     - 2.47
     - 63.1
     - 2.28
     - 63.1
     - 2.71
   * - 2.875
     - 62.9
     - 2.55
     - 62.5
     - 2.35
     - 62.5
     - 2.79
   * - 3.000
     - 62.2
     - 2.63
     - 61.8
     - 2.42
     - 61.9
     - 2.88
