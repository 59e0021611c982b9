Drawn PTAT core
===============

The PTAT core is the first block of girtrim to be drawn. ``layout/ptat_core.tcl``
builds it in one batch Magic session from the kit's own device generators,
places and wires every device, and writes ``build/layout/ptat_core.gds``
(``make layout``). Nothing is routed automatically. The script keeps a list of
the wires it draws, with their nets, and writes nothing if two nets come
closer than the metal spacing.

.. image:: ptat_core.png

Floorplan
---------

The cell is 239.7 by 114.8 um (27,522 um2). A channel of second-metal tracks
runs across the middle, one track a net in each half. Devices above the
channel drop their stripes down to the upper tracks in first metal, devices
below it rise to the lower tracks, and gate contacts reach their tracks in
third metal. A net used in both halves crosses between its two tracks on a
third-metal jumper at the left end, where the ports are labelled on their
tracks in the schematic's order (VIN, VSS, EN, PG, PC, AMP_OUT).

The start-up latch node RUN floats while VIN ramps, so its tracks are kept
away from nets that follow VIN. Below the channel it runs between VSS and
TAIL, above it between B and A, which are all near ground until the core
starts.

Below the channel, from the left, sit the start-up latch's MIM capacitor, the
pnp array, R_P, the forcing amplifier's lvt pair, the core nfets and the
start-up injectors, with the 50 um compensation capacitor under the last
two. All pfets of the mirror, cascode, amplifier load and start-up sit above
the channel in one n-well. Each group has its own tap ring, and a VSS rail in
first metal runs under the lower half.

Matching
--------

==========================  =====================================================
Devices                     Arrangement
==========================  =====================================================
Q1, Q2 (pnp, 1 and 8)       3x3 array at the kit's 6.44 um pitch, Q1 in the
                            centre, Q2's emitters joined on a ring in second metal
MN1, MN2 (lvt, W 50 L 20)   two rows of two 25 um halves on a shared tail, crossed
                            (MN1 top left and bottom right), a shorted dummy at
                            each row end, a tap strip between the rows
MP1, MP2 (W 80 L 10)        one row of ten 20 um fingers, AABBBBAA between two
                            dummy fingers on VIN
MC1, MC2 (W 20 L 2)         three pieces in a row, AA BBBB AA, on one gate bar
ML1, ML2 (W 40 L 10)        one row of 20 um fingers, ABBA, drains at the ends
R_P (5 x W 1 L 14)          one row of seven units, a dummy on VSS at each end
==========================  =====================================================

Every copy of the core current (MSC, MPN) uses the same 20 um by 10 um finger.
The pnp is the kit's fixed cell: Magic's generator for
``sky130_fd_pr__pnp_05v5_W3p40L3p40`` places the cell
``sky130_fd_pr__rf_pnp_05v5_W3p40L3p40``, and the script ties each unit's
base ring to its collector ring in li. R_P's units use the 0.69 um generator
with its width raised to the schematic's 1 um, and the compensation
capacitor uses the MIM generator with its 30 um limit raised to 50 um.
R_P is not interleaved with R_PT, because R_PT lives in the vptat cell,
which is not drawn yet.

Sign-off
--------

``signoff/ptat_core.toml`` holds the three locked corners and one row on the
block alone. ``benches/core.sp`` ramps VIN in 1 us through 10 ohm, loads PG
and PC with a copy of the core current into 1 V and the gates of the other
copies, and reads the copy's current between 130 and 150 us against
V_T ln 8 / R_P. The copy is read rather than the drop on R_P, because the
start-up injectors also feed R_P.

The figures below are from ``signoff run signoff/ptat_core.toml`` on
2026-12-24, with the mirror at W 80 L 10 and one compensation capacitor, on
the extracted layout (capacitance only) where a row is concerned.

======================  ===========================  ==========================
Check                   Result                       Limit
======================  ===========================  ==========================
DRC (KLayout and Magic) no violation                 none
LVS                     44 devices and 6 ports match
Extraction              1,802 fF of wiring
Core current, tt        1.0122                       0.97 to 1.03
Core current, ss_cold   1.0129                       0.97 to 1.03
Core current, ff_hot    1.0128                       0.97 to 1.03
======================  ===========================  ==========================

With the row read from the drop on R_P, the schematic gave 1.0124, 1.0119
and 1.0139 at the same corners, and with one Q2 unit left out of the schematic
(1:7) it read 0.947 at tt, so the row catches a broken array. Those two runs
were made on an earlier mirror (W 40 L 5) and not repeated. Most of the
wiring capacitance lies between the supplies (711 fF) and from PG to VIN
(272 fF).

The forcing amplifier's output (AMP_OUT) is a port of its own, and the
level above joins it to PG through a 0 V source (``vloop_core`` in
``spice/ldo.spice``). The stability bench breaks the core's loop at that
source, so the chip can simulate the extracted core and still have its
forcing loop probed, and the whole-chip configuration now does so. In a
drawn top level the join is a short wire between the two ports. With the
extracted core in the chip, ``signoff sim`` of the start-up bench read
48.0 us at ss_cold against the row's 50 us, and the stability bench the
core loop's phase margin as 65.3 degrees there.
