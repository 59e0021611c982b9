Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and saw only the specification and the plan. A second review of
the plan, also by reading alone, added six cases. When the error amplifier's
continuous boost gave way to a stepped bias, that change was reviewed by
reading and by short block runs, and the stepped bias has since given way to
a continuous boost again (last section). Each row gives the case that
failed, its severity, what was done, and the test or run that covers it. A
cover marked *pending* names a part that is not built yet and stands in
``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A ring of hd inverters at 1.30 V runs faster when hot, so the
       specified rising VOUT cannot hold its frequency.
     - high
     - SLOPE_NEG input: flat sinks and PTAT sources give a falling VOUT with
       no lift at 27 C. The trim picks the polarity.
     - Replica characterisation (``make replica-char``, ``doc/replica.rst``)
       and the trim bench (row freq_track) in both polarities.
   * - Error amplifier inputs swapped, so the loop latches with VOUT near VIN.
     - high
     - FB on the non-inverting input.
     - Loop bench: 10 mV more at VSET must move VOUT by 2.8 to 3.2 times that
       (own row loop_sign).
   * - The ladder ends had no margin at 1.22 and 1.38 V.
     - high
     - VSET from 0.171 to 0.471 V in 64 taps placed for the loaded reference.
     - vspan rows, nominal and with mismatch.
   * - The slope path alone was over 80 uVrms.
     - high
     - PTAT voltage filtered at about 1 V before the converters, DAC units
       sized for flicker.
     - noise bench at slope 15 in both polarities, every corner. Not met yet.
   * - The core's diode branch did not fit in 1.71 V at ss, -20 C.
     - high
     - Emitters forced by an lvt amplifier, low-voltage cascode mirror.
     - startup bench at ss_cold with the 1 ms ramp, the core current check in
       every bench.
   * - Benches that run the ring through start-up could not finish in CI.
     - high
     - The ring runs only in final windows.
     - Measured CI time and the timed 1 us ring run in the README.
   * - COUNT wrapped at a slow TCLK, and the FREP-domain reset had no clock.
     - high
     - Prescaler, saturating counter, asynchronous-assert resets.
     - Logic bench and reset test, pending.
   * - Undershoot too large at the low end of the loop's bandwidth.
     - medium
     - Adaptive boost from the sense copy, which raises the loop's crossing
       with the load.
     - step bench at every corner.
   * - 26 dB of loop gain at 100 kHz did not give 26 dB of PSRR.
     - medium
     - 4 pF from GATE to VIN. At the three corners the rejection does not
       follow the loop gain: 33.0 dB at ff_hot with Cc of 5 and of 9.8 pF.
     - psrr bench with a current-sink load at every corner.
   * - A dead regulator printed passing figures.
     - medium
     - Every bench checks VOUT against the design equation (25 mV) and the
       core current against V_T ln 8 / R_P (20%) before its figure, and prints
       no figure when either is wrong. The current is read both on R_P and in
       its mirrored copy in VPTAT, since a core held by its start-up
       injectors shows the right drop on R_P.
     - The state check in every bench, tested in ``tests/test_figures.py``.
       The planted fault that stops the core is pending.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A pseudo-resistor filter freezes when cold, so VOUT stops following
       temperature after a warm-up from -20 C.
     - high
     - The filter resistor is a pfet unit biased by replicas from the core,
       whose conductance follows I/V_T and stays flat. The corner is 0.83 to
       1.53 Hz at tt, ss_cold and ff_hot, each at -20, 27 and 85 C.
     - filter bench (own row filter_corner, 0.5 to 5 Hz) at the three
       corners and three temperatures, with the core state and the open
       bypass checked first.
   * - On a slow VIN ramp the bypass opens early and stores a wrong PTAT
       voltage.
     - high
     - The bypass waits for a VIN detector and a timer charged by the core.
       It opens 144 to 238 us after a 1 us ramp, and on a 1 ms ramp only
       once VIN is at 1.71 to 1.89 V, with VFILT within 0.6 mV of VPTAT.
     - startup bench with the 1 ms ramp ends with the VOUT state check; the
       filter block bench checks VFILT after the bypass opens.
   * - Thermal noise of the DAC and its reference breaks the noise budget.
     - high
     - Not fixed. The reference carries 6 units rather than 3. The DAC's
       reference and sinks give 80 to 90 uVrms at slope 15 on their own.
     - noise bench; the row is unmet and pending.
   * - The trim bench could use corner data that production does not have.
     - high
     - The procedure stores one alpha-power exponent and one curvature in
       temperature, fitted once over the characterisation of tt, ss_cold and
       ff_hot with each corner's own parameters taken from 27 and 85 C as on
       a die, and takes only codes and measured frequencies. An exponent
       fitted at tt alone left ff_hot at 3.06% in CI.
     - trim bench at every corner with the same constants; ``tests/test_trim.py``.
   * - COUNT and VALID keep old values when the replica stops.
     - high
     - The counter must generate VALID in the TCLK domain and clear it at each
       window's end unless the FREP domain hands over a new count.
     - Logic bench with FREP stopped while EN_REP is high, pending.
   * - PSRR was tested only near 1.30 V, where the pass device has headroom.
     - medium
     - psrr and step also run at the top of the band (slope 15, both
       polarities).
     - psrr and step benches; the ss, 1.71 V, 85 C crossing is a run outside
       CI, pending.

Review of the stepped amplifier bias
------------------------------------

The error amplifier stepped its tail and folding sinks in three gears, set
by two comparators with hysteresis on the sense current. The cases below
came from a block bench of the amplifier with an ideal divider, bias and
VSET. The gears are gone now, so every row points at the continuous bias
that replaced them and at the test that covers the case today.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The sink switches took the raw comparator nodes, so between about
       0.105 and 0.124 mA the sinks got a partial, continuous boost. The
       margin fell to 43 degrees and the loop gain crossed 0 dB three
       times.
     - high
     - Gone with the gears. The boost is continuous at every load, and its
       own loop is measured.
     - Rows phase_margin and boost_loop_gain at 0, 0.1, 1 and 3 mA, and
       ``make pm-sweep`` at 25 loads.
   * - The low gear's 1 uA tail against 4.5 uA branches gave a large
       offset, so VOUT moved by about 25 mV rms between gears on one die.
     - high
     - Tail and sinks in one ratio at every load, 2 uA of tail against
       5.3 uA branches at no load, pfet_01v8 load mirror in ten units a
       side.
     - vspan rows with mismatch.
   * - Load steps from idle were slow: 0 to 3 mA with 1 us edges undershot
       270 mV at tt. The specified 0.5 to 3 mA step gives 40 mV.
     - medium
     - Not fixed. The boost follows the load from about 0.3 mA, and the
       specified step now undershoots 23.1 mV at ss_cold.
     - step bench at the specified step; a 0 to 3 mA step bench, pending.
   * - Each gear change kicked VOUT by about 20 mV.
     - medium
     - Gone with the gears.
     - Row load_ramp: at most 1 mV over any 10 uA of a 0 to 3 mA ramp.
   * - The rated loads of 0.1 and 1 mA sat inside the hysteresis bands.
     - medium
     - Gone with the gears.
     - Loop bench at 0, 0.1, 1 and 3 mA, ``make pm-sweep``.
   * - The block bench gave 41 to 44 degrees in high gear, against 47 to 62
       degrees in the whole-chip bench.
     - medium
     - The loop bench builds the loop from the blocks and opens it in the
       feedback path, with every internal loop closed.
     - Loop bench (row phase_margin).
   * - PSRR at 100 kHz was about 26 dB in low gear.
     - low
     - The specified row at 3 mA holds it.
     - psrr bench at 3 mA.

Review of the continuous bias
-----------------------------

The bias is a boost from the sense copy again, now with tail and sinks in
one ratio and a threshold above the no-load sense current. The cases below
came from block runs of the amplifier and from the whole-chip benches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the regulation loop opened at the pass device's drain, the boost
       loop stays closed with a gain above one, and the return ratio starts
       at -180 degrees. The margin cannot be read there.
     - high
     - The loop bench opens the loop in the feedback path, reads it from
       1 mHz and counts the phase of such a ratio from -180 degrees.
     - Loop bench (row phase_margin).
   * - A continuous boost closes a loop from GATE through the sense copy and
       the bias back to GATE.
     - high
     - Tail and sinks in one ratio, so only mismatch and the drain voltages
       unbalance the output. Threshold of one IBP unit against two copies.
       The gain reads at most 0.045 at 3 mA.
     - Row boost_loop_gain at 0, 0.1, 1 and 3 mA with the regulation loop
       closed.
   * - Sinks at 2.7 times the old top gear's current raise the output noise.
     - medium
     - Not fixed. The noise row reads 150.0 uVrms at worst (tt) against
       144.9 with the gears.
     - noise bench; pending.
   * - VOUT lags a load ramp by about its slope over C w_u^2, so a fast ramp
       reads the loop's speed at no load instead of the bias.
     - low
     - The ramp bench rises by 0.1 uA a microsecond after a 400 us hold.
     - Row load_ramp.
   * - The GATE probe opened the Cc loop too, so the regulation loop's 31
       to 44 degrees at 3 mA went unread.
     - high
     - Probe between FB and the amplifier. Cc from 5 to 9.8 pF.
     - Rows phase_margin and loop_peaking, ``make crossings``.

Review of the first cut
-----------------------

The first cut was read at its first review from its schematics, its decks,
the waveforms of a clean-clone CI run and short runs of the ring alone, and
the revised plan was then worked by hand by one reviewer with no part in it.
The rows below give each finding with what was done and the test or run that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11: The stepped amplifier bias kicks VOUT by about 20 mV at each gear
       change, and with mismatch the gears' offsets differ by about 25 mV
       rms, so a clock-ring load near a threshold changes the frequency
       between the trim temperatures.
     - high
     - The gears and their comparators are gone. Two sense copies against one
       IBP unit feed a boost diode that drives 8 tail and 4 sink-reference
       units over a base of 2 and 1, so tail and sinks keep one ratio at
       every load, and the boost starts near 0.3 mA, above the no-load
       sense current at every corner.
     - Rows load_ramp (0.16 to 0.24 mV) and boost_loop_gain (at most 0.045),
       phase_margin at four loads, ``make pm-sweep`` at 25 loads
       (``doc/loop_sweep.rst``), and the output-range rows with mismatch.
   * - 12: A fixed bias cannot hold the no-load phase margin within the
       quiescent budget.
     - medium
     - The fixed bias was not tried again. The continuous boost keeps 2 uA of tail at no load and reaches 63 to
       73 uA at 3 mA.
     - phase_margin at 0 mA and iq, every corner.
   * - 13: The noise of the DAC's own reference reaches FB after the
       converters, and the noise read 136 to 144 uVrms against 80.
     - high
     - Not fixed after three attempts. The third, steered units on their own
       filtered gate lines, read 63.9 to 64.2 uVrms but cost the DAC drain
       amplifier's margin and the power-up at ss_cold, so the first cut's
       DAC stays. The error amplifier's sinks and mirror were enlarged for
       flicker (its share from 48.8 to 35.5 uVrms at tt).
     - noise row at slope 15, both polarities, every corner; pending.
   * - 14: A code change dumps gate charge on a filtered line, which would
       lift it by about 35 mV and drop VOUT by about 90 mV for tens of ms.
     - high
     - The first cut's DAC has no filtered unit lines, so no charge is
       dumped. The steered DAC that was tried kept every gate on its line
       and steered only the drains.
     - The vspan walk, which refuses a run in which the PTAT filter's
       bypass conducted, and its ten mismatch samples.
   * - 15: The trim bench read the ring while VOUT still drifted by 1.0 to
       1.5 mV over the counting window.
     - high
     - Until EN_REP rises, a stand-in sized from a short ring-alone run draws
       the ring's current from VOUT. The ring is then counted over 10 periods
       from 0.05 us (0.3 us on a retry), and a window in which VOUT drifts by
       more than 0.3 mV is refused with that reason.
     - trim, system and replica benches; ``tests/test_ring_read.py``.
   * - 16: The core's forcing amplifier, the converter OTAs and the DAC's
       drain amplifier had no stability row.
     - medium
     - Each loop has a 0 V break, and the converters' gate capacitors and
       the DAC's Miller MIM were enlarged. The core's break now sits in the
       level above the drawn core, so the chip can simulate the extracted
       core.
     - stability bench, locked row aux_loops_pm at every corner.
   * - 17: The CPU table was two to four times short.
     - medium
     - Ten periods a window, the ring run only in final windows, PWL sources
       in the output-range walk, the tap selector's idle pfets removed, and
       parallel units simulated as one instance with mult (752 to 451 MOS
       instances in the chip).
     - The CPU table and CI time in the README, from the logs of the
       clean-clone CI run (``tools/cpu_table.py``).
   * - 18: ``make typical`` stopped on a fresh clone because nothing created
       the Python environment.
     - medium
     - Both README commands build the environment and the netlists they need.
     - ``make typical`` on a fresh clone with an empty HOME, run beside CI.
   * - 19: The regulator's phase margin had 2 degrees to spare (47.3 at
       ss_cold and 3 mA).
     - medium
     - The loop is probed in the feedback path with every internal loop
       closed, and Cc is 9.8 pF. The worst margin is 58.1 degrees (ff_hot, 3 mA).
     - phase_margin at four loads and every corner, and the 25-load sweep
       outside CI. The drawn amplifier is pending.
   * - 20: The ten fixed samples hid the low end's mismatch at slope 15
       rising, where one sample in six reads above 1.22 V.
     - low
     - Core mirror and its copies at W 80 L 10, amplifier load at W 40 L 10.
     - vout_low_spread, 30 samples.
