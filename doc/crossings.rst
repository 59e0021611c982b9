Crossings
=========

The three locked corners pair slow transistors with cold, low supply and high
resistors, and fast transistors with hot, high supply and low resistors. The
specification's ranges allow other pairings, so the short benches also run at
five crossings of our own, defined in ``signoff/crossings.toml`` and run by
``make -j4 crossings`` outside CI:

=============== ======= ====== ====== ==================
Crossing        Process VIN    Temp   Resistors and MIM
=============== ======= ====== ====== ==================
ss_cold_typrc   ss      1.71 V -20 C  typical
ff_hot_low      ff      1.71 V 85 C   low
ss_hot_low      ss      1.71 V 85 C   high
ss_low_rc       ss      1.80 V 27 C   low
ff_high_rc      ff      1.80 V 27 C   high
=============== ======= ====== ====== ==================

ss_hot_low is where the pass device has the least headroom. The psrr and step
benches there include the top of the band (slope 15 in both polarities, VOUT
1.44 V rising and 1.25 V falling at 85 C).

Results
-------

Schematic, ``make -k -j6 crossings`` at a536db5 on 2026-12-23, with the
stability and filter benches in the crossing list. Each figure is the worst
over the bench's own cases (for the filter, the lowest corner over -20, 27
and 85 C).

============= ============= =========== =========== ============ ============
Row           ss_cold_typrc ff_hot_low  ss_hot_low  ss_low_rc    ff_high_rc
============= ============= =========== =========== ============ ============
ptat_startup  46.7 us       26.8 us     35.3 us     34.5 us      28.6 us
core_start    1.012         1.014       1.014       1.013        1.012
iq            84.7 uA       110.6 uA    82.8 uA     104.8 uA     79.0 uA
phase_margin  50.4 deg      58.2 deg    no figure   55.6 deg     50.8 deg
loop_sign     3.04          3.03        3.03        3.04         3.04
psrr          39.3 dB       **13.8 dB** no figure   44.3 dB      42.0 dB
undershoot    38.1 mV       38.7 mV     no figure   35.5 mV      41.4 mV
aux_loops_pm  56.0 deg      51.9 deg    47.0 deg    57.2 deg     56.0 deg
filter_corner 1.03 Hz       1.42 Hz     0.83 Hz     1.32 Hz      0.90 Hz
============= ============= =========== =========== ============ ============

An earlier run at 377fe04, before the stability and filter benches and the
step bench's start from its power-up transient, read the same figures within
0.3 dB, 0.1 us and 0.1 mV where both have one, and at ss_hot_low it read
19.9 dB of PSRR and 49.1 mV of undershoot.

Two crossings miss a row or give no figure, and both stay open in
``signoff/pending``.

PSRR at 1.71 V and 85 C
   The psrr row reads 14.1 dB at ff_hot_low and 19.9 dB at ss_hot_low
   against 26, in every one of its four cases, including the falling slope
   at level 55 where VOUT is only 1.15 V. The top of the band is not the
   cause, because the low-VOUT case is as poor. At 1.89 V and 85 C (ff_hot)
   the same bench reads 31.8 dB, so the loss comes with the low supply when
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

Core dead after the benches' power-up at ss_hot_low
   The loop, psrr and step benches take their state from a 150 us power-up
   transient (ngspice's ``optran``). At ss_hot_low the core came out of it
   with no current in the loop bench at 0, 0.1 and 3 mA and, in the later
   run, in the psrr and step benches too (the state checks refused those
   figures). In the earlier run the sign check's second ``op`` moved to
   another state and loop_sign read -96.7. The start-up bench at the same crossing
   starts the core in 35.3 us from a real 1 us VIN ramp, so the core itself
   starts. The benches need a power-up that the core survives at this
   crossing, such as the start-up bench's real ramp, and the transient's end
   state kept rather than solved again.
