Crossings
=========

The three locked corners pair slow transistors with cold, low supply and high
resistors, and fast transistors with hot, high supply and low resistors. The
specification's ranges allow other pairings, so the short benches also run at
seven crossings of our own, defined in ``signoff/crossings.toml`` and run by
``make -j4 crossings`` outside CI:

=============== ======= ====== ====== ==================
Crossing        Process VIN    Temp   Resistors and MIM
=============== ======= ====== ====== ==================
ss_cold_typrc   ss      1.71 V -20 C  typical
ff_hot_low      ff      1.71 V 85 C   low
ss_hot_low      ss      1.71 V 85 C   high
ss_low_rc       ss      1.80 V 27 C   low
ff_high_rc      ff      1.80 V 27 C   high
ff_cold_high    ff      1.89 V -20 C  low
ss_cold_high    ss      1.89 V -20 C  high
=============== ======= ====== ====== ==================

ss_hot_low is where the pass device has the least headroom. The psrr and step
benches there include the top of the band (slope 15 in both polarities, VOUT
1.44 V rising and 1.25 V falling at 85 C).

Results
-------

The loop, psrr and step benches ran on the present design (Cc of 9.8 pF) on
the netlists of daaa8be, on 2026-12-24, schematic with the extracted PTAT
core. Each figure is the worst over the bench's own cases, and for the loop
over 0, 0.1, 1 and 3 mA. At ff_cold_high the loop bench ran from a copy of
its deck whose power-up transient takes a 10 ns step in place of 100 ns
(below), and the psrr and step benches were not run there.

============= ============= =========== =========== =========== =========== ============ ============
Row           ss_cold_typrc ff_hot_low  ss_hot_low  ss_low_rc   ff_high_rc  ff_cold_high ss_cold_high
============= ============= =========== =========== =========== =========== ============ ============
phase_margin  59.7 deg      58.7 deg    61.1 deg    60.4 deg    58.8 deg    55.5 deg     59.4 deg
loop_peaking  1.32 dB       **2.85 dB** **2.47 dB** 1.89 dB     1.77 dB     1.59 dB      1.27 dB
loop_sign     3.04          3.03        3.05        3.04        3.04        3.04         3.05
psrr          44.8 dB       **13.3 dB** **18.7 dB** 47.2 dB     44.8 dB     not run      45.4 dB
undershoot    23.6 mV       34.1 mV     34.8 mV     30.5 mV     25.3 mV     not run      22.4 mV
============= ============= =========== =========== =========== =========== ============ ============

The other benches last ran at bf3f130, on 2026-12-24, with ``make -k -j4
crossings`` on the amplifier of that time (its stepped bias, 5 pF of Cc), after
the tap selector lost its idle pfets and parallel units became one instance
each. For the filter the figure is the lowest corner over -20, 27 and 85 C.

============= ============= =========== =========== ============ ============
Row           ss_cold_typrc ff_hot_low  ss_hot_low  ss_low_rc    ff_high_rc
============= ============= =========== =========== ============ ============
ptat_startup  39.7 us       22.9 us     33.1 us     28.9 us      26.8 us
core_start    1.014         1.011       1.015       1.014        1.009
iq            84.7 uA       110.5 uA    82.8 uA     104.8 uA     78.9 uA
aux_loops_pm  55.9 deg      51.9 deg    46.9 deg    57.1 deg     56.1 deg
filter_corner 1.04 Hz       1.41 Hz     0.84 Hz     1.32 Hz      0.89 Hz
============= ============= =========== =========== ============ ============

The run before, at a536db5 on 2026-12-23, simulated the core's schematic and
every parallel unit on its own. It read the same figures within 0.5 dB,
7 us of start-up and 0.2 mV, except that at ss_hot_low the loop, psrr and
step benches had no figure (below). An earlier run at 377fe04 read 19.9 dB of
PSRR and 49.1 mV of undershoot at ss_hot_low.

Two rows are missed at two crossings each, and at ff_cold_high the benches'
power-up leaves the core dead. All three stay open in ``signoff/pending``.

After the core's mirror grew to W 80 L 10 (ec9314f), ``signoff sim`` of the
psrr bench read 13.2 dB at ff_hot_low and 18.8 dB at ss_hot_low, and the
trim bench read freq_track 2.566% at ff_hot_low. The other benches and
crossings were not run again on that core.

PSRR at 1.71 V and 85 C
   The psrr row reads 13.3 dB at ff_hot_low and 18.7 dB at ss_hot_low
   against 26 (14.0 and 19.7 dB with 5 pF of Cc), in every one of its four
   cases, including the falling slope at level 55 where VOUT is only
   1.15 V. The top of the band is not the cause, because the low-VOUT case
   is as poor. At 1.89 V and 85 C (ff_hot)
   the same bench reads 33.0 dB, so the loss comes with the low supply when
   hot. A look at the operating point of the falling case at ss, 85 C
   (ngspice on the bench's own deck, level 55, 3 mA) found every device of
   the error amplifier and the pass device in saturation at 1.71 V as at
   1.89 V (pass device Vsd 0.55 V against 0.73 V, load mirror Vsd 0.40 V).
   GATE carries only 0.12 of the ripple on VIN at 100 kHz at 1.71 V (0.11 at
   1.89 V), so the pass device sees almost the whole ripple between gate and
   source, and the rejection rests on the loop gain. It is 20.0 dB at 1.71 V
   and 39.8 dB at 1.89 V in that run, so the loop gain at 100 kHz falls with
   the supply. The plan has GATE follow VIN through the amplifier's
   VIN-referenced load, and this does not happen, so the amplifier's output
   stage is where the mend belongs.

Closed-loop peaking at 1.71 V and 85 C
   The loop_peaking row reads 2.85 dB at ff_hot_low and 2.47 dB at
   ss_hot_low against 2.3, at 3 mA in the rising polarity, where the margin
   reads 58.7 and 61.1 degrees. The rise comes from the slope DAC's sinks at
   FB = 0.21 V, whose gate-drain capacitance couples FB into their gates
   above about 300 kHz and lowers the divider's gain there, as at ff_hot
   (``doc/failures.rst``, under "Closed-loop peaking from the slope DAC's
   sink gates").

Core dead after the loop bench's power-up at ff_cold_high (open)
   The benches take their operating points from a 150 us power-up transient
   (ngspice's ``optran``) at a 100 ns step. At ff_cold_high that transient
   ends with no core current at every load, and the state checks refuse
   every figure of the loop bench. The startup bench, a transient with VIN
   ramps of 1 us and 1 ms, starts the core there in 23.6 us (ptat_startup)
   with a mirrored current of 1.008 (core_start), and the same power-up at a
   10 ns step starts it too. The loop figures at ff_cold_high above come
   from that step, at about ten times the CPU of a run. The other benches
   were not run there.

Core dead after the benches' power-up at ss_hot_low (closed)
   In the run at a536db5 the loop, psrr and step benches came out of their
   150 us power-up transient (ngspice's ``optran``) at ss_hot_low with no
   core current at three of four loads, and the state checks refused their
   figures. With the present netlists all three give figures there, with
   the core running in every case. With the selector's pfets removed and
   the parallel units merged, but still the core's schematic, the three
   benches already gave figures there (run folders xloop_shl,
   xpsrr_shl and xstep_shl). Which of the two changes removed the
   fault was not isolated, so these crossings stay in ``make crossings``.
