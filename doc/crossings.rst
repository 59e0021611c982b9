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

Schematic, ``make -k -j4 crossings`` at commit 377fe04 on 2026-12-23 (the
startup, iq, loop, psrr and step benches as they are in that commit). Each
figure is the worst over the bench's own cases.

============= ============= =========== =========== ============ ============
Row           ss_cold_typrc ff_hot_low  ss_hot_low  ss_low_rc    ff_high_rc
============= ============= =========== =========== ============ ============
ptat_startup  46.7 us       26.7 us     35.3 us     34.4 us      28.6 us
core_start    1.011         1.014       1.013       1.013        1.012
iq            84.7 uA       110.6 uA    82.8 uA     104.8 uA     79.0 uA
phase_margin  50.4 deg      58.2 deg    no figure   55.6 deg     50.8 deg
loop_sign     3.04          3.03        -96.7       3.04         3.04
psrr          39.4 dB       **14.1 dB** **19.9 dB** 44.4 dB      42.0 dB
undershoot    38.1 mV       38.7 mV     49.1 mV     35.6 mV      41.4 mV
============= ============= =========== =========== ============ ============

Two crossings miss a row, and both stay open in ``signoff/pending``.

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

Loop bench at ss_hot_low
   The loop bench takes its operating point from ``op`` after a 150 us
   power-up transient. At ss_hot_low that ``op`` found the core's
   zero-current state at 0, 0.1 and 3 mA (the state check refused those
   figures), and at 1 mA the second ``op`` of the sign check moved to another
   state, so loop_sign read -96.7. The start-up bench at the same crossing
   starts the core in 35.3 us, so the core itself starts; the fault is that a
   free ``op`` can leave the transient's state. The benches that take their
   operating point this way need the transient's end state kept, not solved
   again.
