Design failures
===============

Each entry is a design or bench failure met while bringing girtrim up, with
its cause and the fix. All figures are from schematic runs.

PTAT core, filter and bias
--------------------------

Start-up latched off on a fast VIN edge
   The first start-up pulled PG down and was released by a copy gated by PG
   alone, so it flipped while PC still sat at VIN and the cascodes passed
   nothing. A half-unit copy now senses the core current, and the latch trips
   only once the core carries several times the injected current.

Start-up injecting into PG overshot and then collapsed
   Pulling PG down drove the core to 10 uA. The forcing amplifier, biased from
   the core, then pushed PG back to VIN and the core stayed at a few nA for
   35 us or more (for good at ss_cold). The injectors now source equal
   currents into both emitters and the amplifier tail, so the amplifier sees
   the right sign from the start. The core settles in 14 to 27 us.

Start-up latch came up in the started state
   On a 1 us ramp the latch node coupled up to about 1 V through the sense
   device. A small MIM capacitor on the latch node holds it low on fast edges.

Core loop with 37 degrees of phase margin
   The emitter nodes carry the large lvt input gates, which put a pole near
   1 MHz. 10 pF of MIM from PG to VIN brings the margin to about 60 degrees.

Fractional copies 6% high
   A quarter copy drawn as a narrower pfet (W 10 against 40) ran 6% high from
   the narrow-width effect. Every copy is now built from the same 10 um finger
   (4, 2 or 1 of them), which brings the copies within 0.3%.

BSIM4 stops on narrow long devices at ss
   W 0.42 with L from 8 to 20 um stops ngspice at ss with a Pclm error. Those
   sizes are avoided.

Filter leakage through an nfet junction
   A transmission gate put an nfet drain junction on VFILT, whose 0.3 pA at
   ff_hot pulled VFILT 0.9 mV low through the 5 Gohm resistor. The switch, its
   dummy and the resistor chain are pfets in wells tied to VPTAT.

Filter switch kicked VPTAT by 10 to 50 mV
   The gate edge coupled through the well. A 2 pF MIM on VPTAT, current-starved
   gate edges of about 1 us and a half-size dummy bring the step at VFILT to
   10 uV (75 uV at ff_hot).

Filter timer disturbed the core
   Snapping the timer node to VIN drove its PG-gated charging stack out of
   saturation, and VPTAT dipped 16 mV as the bypass opened. A Schmitt trigger
   fixed the dip but made a fold in gmin stepping (see below), so the timer
   node now runs down to VSS from a capacitor to VIN and is reset through an
   inverter.

Supply detector tripped 0.2 V apart across process
   A single lvt pfet gated by VPTAT let the bypass open at VIN 1.53 V on a
   1 ms ramp at ff_hot, with VPTAT 1.7 mV low. An nfet follower from VPTAT into
   a pfet stack now trips at 1.667 V (ss) and 1.670 V (ff) at 85 C.

Filter bench held VPTAT at 0 V and still passed
   A 1 F capacitor used for the AC corner stayed in the transient runs, and the
   bypass still opened, because the detector only checks that VIN is above
   VPTAT. The capacitor is now a parameter set to 1e-18 for transients. The
   detector's weakness is an open item.

Start-up injectors held the core at a third of its current
   At ff, 1.89 V and -20 C the three injectors (W 0.42 L 8, gate at 0 V) gave
   about 1.4 uA each. The injection into B and NB kept the release comparator
   below its threshold, so RUN stayed low and the mirror carried 0.81 uA
   instead of 2.24 uA, with VOUT 0.57 V low. The drop on R_P still read right,
   because the injector into B feeds it too. The injectors are now L 20, the
   start at ss_cold on a 1 us ramp takes 45.5 us, and every state check also
   reads the mirrored current in VPTAT.

Filter resistor chain collapsed under gmin stepping
   A 48-unit MOS resistor chain sat behind 5 Gohm, and near 1e-11 S of gmin
   its middle nodes dropped below the gate bias and stayed there as a second
   solution, so every operating point fell back to true gmin stepping. The
   resistor is now one pfet_01v8 unit biased by 48 replicas.

Single lvt resistor unit leaked at ff_hot
   A pfet_01v8_lvt unit (W 0.42 L 20) leaks about 4 pA at zero Vsg at
   ff_hot, so its replica bias sat at 6 mV and the corner rose to 8 Hz.
   pfet_01v8 units (W 0.6 L 20) keep the corner between 0.83 and 1.50 Hz at
   every corner from -20 to 85 C.

VFILT off VPTAT by simulator tolerance
   With the default abstol and chgtol the node behind 5 Gohm sat 0.1 to
   0.5 mV off in the operating point. The filter bench sets abstol 1e-15 and
   chgtol 1e-18.

Filter corner read from a power-up transient
   A first CI filter bench took its operating point from 300 us of optran
   and read about 0.025 Hz at tt, 27 C. The resistor's gate bias VGR sat at
   1.001 V, next to VPTAT, against 0.437 V at the DC operating point,
   because it settles on its replica chain's small current and falls
   through 0.45 V only 3.6 ms after power-up. The filter bench now takes a
   DC operating point, seeded at the core's mirror gates, and reads 1.12 Hz
   there (run folders filter_tt_1, inv_filter and filter_tt_2). The loop,
   PSRR, noise and stability benches take optran operating points, so their
   PTAT filter runs with its resistor nearly off. Only the noise bench's
   small filter terms can see it.

Slow Newton on the core (open)
   The core alone needs 734 (tt), over 5000 (ss_cold) and 922 (ff_hot) Newton
   iterations from a cold guess. The pfet mirror load of the forcing amplifier
   is the main cause, and it stays because it keeps the amplifier's offset
   small.

Low end with mismatch above 1.22 V
   At level 0 and slope 15 rising the lift is 675 mV and the low end has
   about 30 mV of room, so a PTAT error of 4.4% reaches 1.22 V. One
   sample in six drawn outside CI read 1.2217 V, while the ten fixed
   samples of the output-range run stayed under 1.22 V (1.2177 V at worst
   in CI). The low_end bench now holds the mean plus three sigma of 30
   samples, and read 1.2287 V (sigma 12.8 mV) on the core as first drawn.
   Splitting 40 samples of the same point by stage gave 9.2 mV from the core's drop on R_P (mostly the
   forcing amplifier's W 20 L 5 load mirror, then its lvt pair and the
   mirror), 5.5 mV from the copy into VPTAT (the W 40 L 5 copy against
   MP2), 4.6 mV from the converter and DAC and 4.9 mV from the error
   amplifier's offset (run folder vlow/tr40). Three attempts were not
   taken, each on the schematic with a DC point per sample:

   * Every device on PG at four times the area (W 80 L 10 for a unit), the
     load mirror at W 40 L 10 and the lvt pair at W 100 gave 7.7 mV and
     1.2142 V, but the start-up bench read 57.9 us at ss_cold against 50,
     with the larger mirror gates on PG (vlow/e5).
   * Only MP1, MP2 and the VPTAT copy at W 80 L 10, with the bias copies
     left at L 5, gave 1.2148 V, but the copies then ran high: iq rose to
     118.2 uA and the core loop's margin fell to 44.9 degrees at ff_hot
     (vlow/e6).
   * The same areas at a quarter of the W/L (unit W 20 L 10), for less
     gm/I, gave 1.2162 V, but during the 1 ms VIN ramp at ss_cold the core
     overshot to 1.8 times its current near the top of the ramp and its
     settling could not be read (vlow/e7b).

   Before these, the load mirror alone at W 20 L 20 moved the drop on R_P
   by 1.35% (its current density no longer matched the mirror's) and let a
   DC point land on a state with the mirror fully on (vlow/e1), so the load
   keeps the mirror's W/L. The design takes the first attempt with one of
   the two 5 pF PG capacitors removed (47.5 us and 53.2 degrees on the
   schematic, vlow/e8; with none, 44.8 degrees) and the lvt pair kept at
   W 50. With the pair at W 100 in that variant, the noise and psrr benches'
   power-up left the core dead at tt, and in the drawn pair 50 um fingers
   break LU.2. With the drawn core, signoff sim
   reads vout_low_spread at 1.2154 V (sigma 9.0 mV), the start-up at
   48.0 us at ss_cold (41.5 us before), the core loop's margin at 65.3
   degrees, iq unchanged at 112.8 uA, and PSRR at the crossings of 1.71 V
   and 85 C at 13.2 and 18.8 dB (13.3 and 18.7 before). The clean-clone
   CI run of ec9314f reads the same 1.2154 V, and the output-range rows
   with mismatch for the high end and the step, pending until then, are
   met there (1.3923 V and 14.754 mV).

Error amplifier and pass device
-------------------------------

Sense copy ran 1:330 instead of 1:1000
   The single 1 um finger of the sense copy sat at the ISENSE diode (about
   0.5 V), where DIBL and the narrow width raised its current. With a boost gain
   of 20 the tail took 11 uA at no load and moved the no-load crossover toward
   the output pole. A 0.15 uA offset sink on ISENSE removes the boost at no
   load, and the boost gain went to 6. The stepped bias described below has
   since replaced the continuous boost.

Load mirror in triode at full boost
   The pfet cascode bias came from a fixed 2 uA, so at full boost the load
   mirror left saturation, the DC loop gain at 3 mA fell to 14 to 30 dB and one
   corner regulated at 1.53 V. The cascode bias now follows a copy of the sink
   current.

Large input pair loaded FB
   A W 800 L 1 pair put 2.8 pF on FB, a pole near 3 MHz with the 20 kohm
   divider, and the regulation loop lost its margin at 3 mA. The pair is now
   W 400 L 0.35 a side.

Compensated divider lost the output loop
   A capacitor from VOUT to FB raised the margin seen at the divider but
   dropped the margin at the output, where the Cc loop is also opened, to 27
   degrees. It was removed.

Current-buffer pole near 16 MHz
   The GATE-side cascode over Cc left the Cc loop with 35 degrees at 3 mA. The
   sinks are boosted twice as hard as the tail, the cascodes are W 40 L 0.25,
   and 4 pF from GATE to VIN bring the margin at the output to 46 to 51 degrees.

Folding sinks too noisy
   W 4 L 2 sink units gave 38 uVrms a side at VOUT from flicker. W 16 L 8
   units and W 40 cascodes bring the amplifier to 25 to 27 uVrms.

Adaptive boost closed a positive local loop
   The continuous tail boost from the sense copy made a loop from GATE through
   the sense copy and the tail back to GATE, whose gain is the amplifier gain
   times its systematic offset times the tail's change per volt of GATE. At
   0.1 mA (tt and ff_hot) the return ratio at the pass device read about
   -6500 at DC and no phase margin could be taken, while a transient from the
   operating point settled normally. The bias now moves in three steps set by
   two comparators with hysteresis on the sense current (up near 0.14 and
   1.45 mA), so no path from GATE to the bias has small-signal gain. The
   margin is 47 to 77 degrees at 0, 0.1, 1 and 3 mA at all three corners.

Sinks alone following the load
   Keeping the tail at 1 uA below 1.5 mA and boosting only the sinks left the
   input pair's gm 30 times below the branch currents, and the input offset
   reached 3 to 8 mV at ff_hot. The middle gear raises the tail from 0.14 mA.

Load mirror short of headroom at light load
   With the cascode bias diode at L 2 the load mirror kept 0.17 V at a vdsat
   of 0.17 V, and its output conductance made most of the systematic offset.
   At L 4 it keeps 0.3 to 0.45 V.

Continuous boost in place of the gears cut the margin to 21 degrees
   A first return to a continuous boost (24 copies of the sense diode
   against one IBP unit as the threshold, the excess drawn from a boost
   diode that runs 8 tail and 2 sink-reference units, limited by 6 IBN
   units) kept the iq row (113.4 uA at tt) and moved VOUT by at most
   0.37 mV over any 10 uA of a slow 0 to 3 mA ramp. Its phase margin,
   read with the boost path held for the main loop's sweeps, fell to 20.6
   degrees at ss_cold and 3 mA, 24.0 at tt and 27.0 at ff_hot. Its own loop
   gain read 0.40 to 0.45 at no load, because the sense copy runs at about
   1:320 there and 24 copies already pass the threshold. At tt and no load
   a second operating point about 1.3 V lower in VOUT was found. The cause
   of the lost margin was not found, so the gears stay in the design for
   now. Schematic, loop bench at the three corners, on a branch that was
   not taken. The next attempt sets the threshold above the no-load sense
   current at every corner and looks at the boost path's own poles. The
   third attempt, below, replaced the gears.

Loop probe at the pass device's drain cannot read a boosted amplifier
   With the continuous boost, the loop bench's probe between the pass
   device's drain and VOUT gave a return ratio that starts near -180
   degrees at 10 Hz (-169 at ss_cold, 0.1 mA) and rises toward -90 by
   1 kHz, so the margin could not be read at 0.1, 1 and 3 mA at ss_cold and
   at 1 and 3 mA at ff_hot. Opening the regulation loop there leaves the
   boost loop (GATE, sense copy, boost diode, tail and sinks, GATE) closed
   around the amplifier's full output resistance, where its gain is well
   above one, and that puts a right-half-plane pole into the ratio. The
   probe was moved to GATE, between the amplifier and the pass device,
   where the divider, Cc and boost loops all pass and are all opened. In
   the block bench the stepped design reads the same at both places (74.1
   against 74.2 degrees at tt, no load, 45.7 against 45.8 at ss_cold, 3 mA),
   except at tt, 0.1 mA (59.7 at GATE, 65.6 at the drain), which lies in
   the band where its comparator nodes had small-signal gain. Schematic,
   loop bench runs c1_loop_ss_cold and c1_loop_ff_hot (drain probe) and
   c2_loop_ss_cold, c2_loop_ff_hot and c2_loop_tt (GATE probe).

GATE probe hid the regulation loop's margin
   Opened at GATE, the loop bench opened the Cc loop too, and above about
   0.3 mA it read the Cc loop's crossing through the pass device (22.7 MHz
   and 67.6 degrees at tt, 3 mA). Opened between FB and the amplifier's FB
   input with every internal loop closed, the regulation loop read 37.6
   degrees at tt and 3 mA in the rising polarity and 39.8 in the falling
   one, and about 31 at ff, 1.89 V, -20 C (falling, an experiment deck
   from a plain operating point, read at the sweep point below the
   crossing), with VOUT/VSET peaking by 4.8 dB at tt. The boost raises the amplifier's gm with the load, so the
   loop crossed at 4.5 to 7 MHz at 3 mA, where the X1 mirror's pole (about
   14 MHz at tt, with the W 40 L 4 mirror) and the GATE node take its phase.
   The bench now opens the loop in the feedback path and reads it from
   1 mHz, because the boost loop's gain exceeds one while the regulation
   loop is open and the return ratio is then negative at DC. A first run
   from 10 Hz could not read the sign at tt and 1 mA, where that
   right-half-plane pole lies near 10 Hz. Cc went from
   5 to 9.8 pF (50 to 70 um a side), and at 3 mA the loop crosses at 1.6 to
   3.3 MHz with 55.5 to 61.1 degrees over the three corners and the
   crossings of 1.71 and 1.89 V with -20 and 85 C (55.5 at ff, 1.89 V,
   -20 C, read with a 10 ns power-up step). PSRR at the three
   corners did not move (33.03 dB at ff_hot against 33.04), because it rests
   on the slope DAC and the bias rather than on the loop gain, but at 1.71 V
   and 85 C it fell from 14.0 and 19.7 to 13.3 and 18.7 dB. The undershoot
   fell from 53.4 to 33.3 mV at ff_hot and the boost loop gain from 0.134 to
   0.045. Tried and not taken: the mirror at W 10 L 1 (+12.8 degrees at tt,
   but it was enlarged for flicker noise), the GATE MIM removed (+5.7 at tt,
   but it holds the Cc loop's own margin) and Cc at 7.2 pF (45.2 degrees at
   ff, 1.89 V, -20 C). Schematic with the extracted core, loop bench runs
   newbench_old_tt2 (before) and cc70/loopnew, short benches cc70/short,
   crossings cross_loop and cross_more.

Closed-loop peaking from the slope DAC's sink gates (open)
   In the rising polarity at level 8, FB sits at 0.21 V, about 0.1 V above
   the DAC sinks' saturation voltage, and their gate-drain capacitance
   (about 90 fF a unit, 1.35 pF for 15 units) couples FB into the sink
   gates. Above about 300 kHz the reference no longer holds those gates,
   the sinks follow FB, and the divider's gain to FB falls by 2.4 dB. VOUT
   over VSET then rises by 2.8 dB near 1 MHz at ff_hot and 3 mA, where the
   margin reads 58.1 degrees and FB over VSET, the loop's own closed-loop
   response, peaks by only 0.4 dB. A 1 nF diagnostic capacitor on the gate
   line removed the rise, 20 pF of MIM from NG to VSS brought it to 2.4 dB
   and a Cc of 12.8 pF to 2.5 dB. The row loop_peaking is pending.
   Schematic, runs cc70/cl_ffhot, diagng/cl_ffhot, cc70ng and cc80.

Continuous boost, third attempt
   The bias is a boost from the sense copy again. Two sense copies draw
   against one IBP unit in the boost diode, so the boost starts near
   0.3 mA, above the no-load sense current at every corner, and the excess
   feeds eight tail and four reference units, the same 2:1 as the two base
   tail units and the one base reference unit on IBP. Tail and sinks
   therefore stay in one ratio at every load. The reference diode has four
   units against 24 sinks a side, which keeps the sinks at 12 uA a unit at
   3 mA. At 3 mA the tail carries 63 to 73 uA against 69.5 uA in the old top
   gear, and the branches 180 to 205 uA, four times the old 45 uA. The
   cascode bias now takes IBN directly, which drops the two IBP units that
   fed it. Over 0, 0.1, 1 and 3 mA the phase margin at GATE reads 62.6 to
   78.9 degrees at tt, 59.6 to 75.8 at ss_cold and 53.9 to 81.8 at ff_hot
   (47.3 was the worst of the gears, at ss_cold, 3 mA), so the aim of 55
   is missed by 1.1 degrees at ff_hot with no load, in the falling
   polarity. The boost loop gain with the regulation loop closed stays at
   or below 0.072. The undershoot reads 32.2, 28.4 and 37.3 mV at tt,
   ss_cold and ff_hot (42.7 at worst before), PSRR 46.2, 42.7 and 32.3 dB
   (31.9 at worst before) and the quiescent current 88.9 uA at tt (89.6). A base tail of 4 uA gave 40 degrees at ff_hot and no load in the
   block bench, and 2 uA gives 54. Schematic, loop runs c2_loop_tt,
   c2_loop_ss_cold and c2_loop_ff_hot, step, psrr and iq runs c5_step_*,
   c5_psrr_* and c5_iq_tt.

Output noise up with the larger sinks
   The noise row reads 150.0, 149.2 and 143.4 uVrms at tt, ss_cold and
   ff_hot, against 143.5, 144.9 and 136.4 with the gears.
   Tail and sinks in one ratio put 215 uA in each sink bank at 3 mA against
   70 uA of tail, where the top gear had 80 uA, so the sinks' thermal
   noise grows with their gm, and the ten-unit pfet_01v8 load mirror at
   200 uA adds flicker. In the block bench the amplifier's share rose from
   37 to 60 uVrms. Sinks of W 32 L 16 and a mirror of W 40 L 4 bring it to
   43 uVrms there, but cost 2 degrees at ff_hot with no load and 2 to 11
   degrees at 3 mA (block bench at GATE), and were not taken for lack of
   time to run the whole chip again. Schematic, noise runs c5_noise_tt,
   c5_noise_ss_cold and c5_noise_ff_hot. They are now taken (below).

Larger sinks and load mirror on the whole chip
   With the rebuilt slope DAC the noise row read 76.0 uVrms at tt (run
   a0_noise_tt), too close to 80. A .noise run of the same deck at tt with
   a summary for every device (run pd_tt, rising slope, 70.6 uVrms in all)
   gave the amplifier 48.8 uVrms against 56.8 for the setpoint. Each sink
   bank gave 25.4 uVrms (20.2 flicker, 15.4 thermal), each half of the load
   mirror 20.7 (18.7 flicker) and each input device 10.7. We therefore
   took the sinks, their reference and the cascode bias device to W 32 L 16
   and the load mirror to W 40 L 4, at the same W/L and unit counts, so the
   currents stay as they were and mostly the flicker noise falls.

   The noise row now reads 68.5, 66.9 and 70.5 uVrms at tt, ss_cold and
   ff_hot. The same summary run (pd1_tt) gives the amplifier 35.5 uVrms,
   with 18.4 from each sink bank, 13.0 from each half of the mirror and the
   input devices unchanged, so the setpoint's 56.8 now dominates. Over 0, 0.1, 1 and 3 mA the phase margin at GATE reads 61.2 to
   68.0 degrees at tt, 60.1 to 69.1 at ss_cold and 51.6 to 70.9 at ff_hot,
   the worst still at ff_hot with no load (53.9 before). The boost loop
   gain rises to 0.146 at ff_hot and 3 mA (0.072 in run c2_loop_ff_hot),
   for a cause not yet looked into. load_ramp reads 0.18 and 0.16 mV at tt
   and ff_hot. PSRR reads 42.1, 41.8 and 42.2 dB at tt, ss_cold and
   ff_hot, and the quiescent current 94.4 uA at tt.

   The undershoot reads 46.8 mV at tt and 57.2 mV at ff_hot, where the run
   deck with the previous sizes put back reads 40.1 mV (run b0_step_ff_hot).
   It stays under 150 mV. We have not checked whether the sink reference
   node, which now carries four times the gate area and so follows the
   boost more slowly, is the cause. Schematic, runs a1_noise_*, a1_loop_*,
   a1_ramp_*, a1_step_*, a1_psrr_* and a1_iq_tt.

Step and ramp benches unsettled at ss_cold (steered DAC, not taken)
   At ss_cold the step and ramp benches refuse their figures at the state
   check, because VOUT at falling slope 15 has not settled when the 150 us
   start ends (1.5675 V against 1.4914 V on the step bench's top level,
   1.5110 V against 1.4057 V on the ramp bench). The same decks with the
   previous sink and mirror sizes read 1.5717 V and 1.5042 V, so the
   settling comes with the rebuilt slope DAC and not with the amplifier.
   On the ramp bench VOUT reaches 1.4006 V within the 400 us hold.
   Schematic, runs a1_step_ss_cold, a1_ramp_ss_cold, b0_step_ss_cold and
   b0_ramp_ss_cold (the last two are the run decks with the previous
   sizes put back into the amplifier).

Offset of the low gear
   With 1 uA of tail against 4.5 uA branches and an lvt load mirror of one
   W 20 L 2 device a side, 20 mismatch draws of the amplifier alone (block
   bench, tt, no load) spread VOUT by 33.3 mV rms, 69.7 mV at most. The
   lvt mirror's threshold mismatch (10.9 mV um against 5.9 for pfet_01v8)
   times the branch current over the input pair's gm made most of it. With
   2 uA of tail against 5.3 uA branches, ten pfet_01v8 mirror units a side
   and 24 sink units a side, the same draws give 7.0 mV rms, 14.2 mV at
   most. Schematic, block bench with the kit's mismatch switch, seeds 1 to
   20.

Output range with mismatch after the continuous bias
   With the continuous bias every one of the 10 mismatch samples at tt
   passes its state check (4 stopped there with the gears). The offset of
   amplifier, ladder and divider at slope 0 and no load reads 8.3 mV rms
   over the samples, 15.4 mV at most. vout_low_mismatch (1.204 V at worst)
   and vout_monotonic_mismatch (13.65 mV) are met. In samples 6 and 8 the
   falling slope 12 to 15 leaves the top level at 3 mA 25.6 to 28.9 mV
   under the design value, because the slope DAC's own mismatch at slope
   15 (about -15 and -23 mV) adds to offsets of -14.2 and -9.9 mV, so
   vout_high_mismatch has no figure there. Sample 10 steps by 17.04 mV from
   level 0 to 1 at rising slope 15, against 14.5 to 14.7 mV in the others,
   and its cause was not found. Schematic, vspan run c6_vspan_mm.
   Since the core's mirror grew to W 80 L 10 (under "Low end with mismatch
   above 1.22 V"), the clean-clone CI run of ec9314f reads
   vout_high_mismatch at 1.3923 V and vout_step_mismatch at 14.754 mV, both
   met.

Load mirror cascode in triode at full boost
   With the lvt load mirror, the pfet cascode over it left saturation at
   ff_hot and 3 mA (V_DS 0.10 V below V_DSAT), because the cascode bias
   collapses to about 0 V at full boost and the lvt mirror's V_SG of 0.73 V
   leaves no room above it. VOUT then moved by 4 to 6 mV between no load
   and 3 mA. A pfet_01v8 mirror keeps both devices saturated with 0.11 V or
   more at every corner, and VOUT stays within 1 mV over the loads in the
   block bench.

Load ramp read the loop's speed at no load
   At 10 uA a microsecond, VOUT fell by 12.5 mV where the ramp starts (the
   stepped design by 18 mV on the same deck), because at no load VOUT lags
   a ramp in proportion to its slope. The ramp bench now rises by 0.1 uA a
   microsecond after a 400 us hold, which also lets the PTAT filter's
   bypass open at ss_cold; at 0.1 uA a microsecond after a 20 us hold the
   still-settling state read 1.88 mV there. The row load_ramp now reads
   0.18, 0.25 and 0.16 mV at tt, ss_cold and ff_hot. Schematic, ramp bench
   runs c2_ramp_tt, c3_ramp_ss_cold, c4_ramp_ss_cold and c7_ramp_*.

PSRR lost at 1.71 V and 85 C (open)
   At the crossings of 1.71 V and 85 C the psrr row reads 14.1 dB (ff, low
   passives) and 19.9 dB (ss, high passives) against 26, while ff_hot at
   1.89 V reads 31.8 dB. Every device stays in saturation, but GATE carries
   only about a tenth of the VIN ripple at 100 kHz, so the rejection rests on
   the loop gain, which falls with the supply. The mend belongs to the
   amplifier's output stage. ``make crossings`` at 377fe04, and an ngspice
   run of that bench's deck at ss, 85 C (doc/crossings.rst).

Replica ring and ladder
-----------------------

Too few periods at ss_cold
   A fixed 70 ns window held fewer than five FREP periods at ss_cold and
   1.15 V (46 MHz). The window is now sized from a floor under the frequency.

Divider current read as shifter leakage
   A 2 Mohm divider on VIN for the crossing threshold added 0.9 uA to the
   stopped-state current. The threshold has its own source.

Ring time step
   With no maximum step ngspice caps the step at the print step, so 1 us of
   ring took 60 s at 5 ps and read 1.9% low at 100 ps. 10 ps agrees with 5 ps
   within 0.02%.

Ring load drooped VOUT
   With the ring started from a settled regulator at no load, VOUT drops 30
   to 60 mV and recovers at a few mV a microsecond, because the amplifier
   starts in its low gear. The characterisation records the mean VOUT and its
   drift over each window, and fits frequency against the measured VOUT.
   The characterisation now loads the regulator by about 1 mA, as the trim
   bench does, and holds a stand-in for the ring (next entry).

VOUT still moving in the ring's counting window
   The trim bench counted 30 periods after 0.2 us of ring. At tt VOUT still
   rose by 0.8 to 1.1 mV inside the window from 0 to 85 C (0.2 mV at -20 C),
   because the ring's start pulls VOUT down by 3 to 10 mV at the 1 mA load and
   VOUT comes back with a time constant of about 0.1 us. A settle of 0.3 us
   before 10 periods kept the drift at 0.13 to 0.20 mV, but VOUT was still
   about 0.4 mV short of its final value, the 27 C reading came out 0.18% low
   and the trim figure read 0.52% against the 0.70% of the present read, which
   agrees with a 0.6 us settle within 0.02%. The cold starts of the system
   bench could not afford that settle either. The benches now hold a stand-in
   that draws the ring's own current from VOUT until EN_REP rises, count 10
   periods from 0.05 us, and refuse any window in which VOUT drifts by more
   than 0.3 mV. Replica ring, under Reading the ring, gives the rule and the
   comparison. Schematic, trim and system benches at tt.

Whole chip with a running ring is slow
   Every ring time point evaluates about 770 BSIM4 instances and 5251
   equations, so the whole chip costs about 11 ms a point against 29 s a
   microsecond for the ring alone at 10 ps. The ring runs only in final
   windows, at 50 ps.

Slope DAC and converters
------------------------

Drain amplifier with 40 degrees at ff_hot
   Probed in its own loop (at the drain amplifier's input gate on RD), the
   DAC's drain amplifier read 48.3 degrees at tt, 54.7 at ss_cold and 39.6
   at ff_hot with a 30 by 30 um Miller MIM, worst of both polarities at
   slope 15. At 45 by 45 um it reads 63.8, 67.4 and 55.6 degrees
   (schematic, stability bench, run folders stab_tt_c1, stab_ss_cold_c1 and
   stab_ff_hot_c1, then stab_tt_c3, stab_ss_cold_c3 and stab_ff_hot_c3).

Steered units on filtered lines met the noise row but lost the output-range walk
   The second noise attempt filtered the sinks' gate line after the DAC's
   reference and drain amplifier, and the sources' line, each through a pfet
   resistor of 10 to 30 Gohm and 100 or 50 pF of MIM bypassed at start-up,
   and steered every unit's drain between FB and a follower copy of VSET so
   that no gate ever switches. The noise bench read 69.9 uVrms at tt, 70.8 at
   ss_cold and 68.5 at ff_hot (slope 15, both polarities, against 80). A copy
   of the tt deck with per-device contributions gave 63.2 uVrms in the
   positive mode, with the 15 sink units' own noise at 51.8 (they run near
   moderate inversion, above the 36 uVrms shot-noise estimate), the error
   amplifier 25.2, the divider 17.2 and the ladder 17.0. The output-range
   walk, which starts from a DC operating point, then read the PTAT filter's
   bypass signal falling to 0 V 51 us into the walk at tt, so the line
   filters were shorted for part of it and the walk gave no figure. The DAC
   drew about 22 uA in both polarities (iq 99.8 uA at tt). The cause of the
   falling bypass signal was not found, and whether the present walk runs
   with its bypass closed was never checked, so the change was not taken.
   Schematic, noise, iq and vspan benches, on a branch. The next attempt
   starts the walk from a power-up transient that has opened the bypass,
   checks the bypass signal in every walk, and then takes the same DAC.
   That branch is lost. The third attempt, below, gives the DAC its own
   bypass timer and leaves the PTAT filter's bypass signals alone.

Steered units on filtered lines, third noise attempt (not taken)
   The DAC was rebuilt on the plan of the second attempt. The sinks' gate line
   NGL is filtered after the reference and the drain amplifier (a pfet_01v8 W
   0.6 L 20 whose Vsg is NG, about 60 Gohm at tt and 5 Gohm at ff_hot, into
   100 pF of MIM), and the sources' line PGL after v2i (the same resistor, 25
   pF to VIN). Every unit conducts all the time. A sink's drain is steered
   between FB and DUMP, which a follower holds at VSET, and a source's
   cascoded drain between FB and VSS. The DAC times its own line bypasses from
   a sink copy once the reference runs. The first rebuild, with the old W 14 L
   14 nfet_01v8 sinks, read 70.2 uVrms at tt (run noise3/n2_tt, negative
   polarity worst, 63.5 positive). A per-device run of that deck in the
   negative polarity gave the 15 sinks 52.7 uV (20.8 of it flicker), the 15
   sources 19.8, the ladder 20.7, the divider 16.6 and the error amplifier
   about 25. The sinks' thermal noise in the kit's model is about 1.45 times
   the shot noise for a W 14 L 14 nfet_01v8 unit and about 1.2 for a W 20 L 20
   nfet_01v8_lvt unit (single-device runs), so the sinks and their reference
   are now lvt W 20 L 20. That read 63.7 uVrms at tt and 63.5 at ff_hot (runs
   noise3/n3_tt and noise3/n3_ff_hot), with the sinks at 44.1 uV, the sources
   19.8, the ladder 20.8 and the line filters under 4 uV each. With the line
   changes below, the noise bench reads 63.9 uVrms at tt, 64.2 at ss_cold and
   64.2 at ff_hot (runs noise3/f_noise_tt, noise3/f_noise_ss_cold and
   noise3/f_noise_ff_hot), worst in the negative polarity, where sinks and
   sources both conduct. The positive polarity reads 57.2, 54.3 and 60.5. That
   meets the row of 80 and sits on the aim of 64, but not the stretch of 40. A
   per-device run of the tt deck gives, in the negative polarity, the sinks
   44.1 uV, the error amplifier 25.1, the ladder 21.4, the sources 19.8, the
   divider 17.1, the core 11.9, v2i's bias devices 11.0 and the tap tree 10.8,
   and in the positive polarity the sinks 43.3, the amplifier 25.8, the ladder
   18.2 and the divider 17.1 (run folder noise3/scratch, opf_tt_neg and
   opf_tt_pos). The line filters give under 1 uV at tt. The units' own noise
   is what is left, so the next step down is one set of units for the negative
   polarity or a lower R1. The quiescent current reads 95.1 uA at tt, against
   89.6 for the first cut (run noise3/f_iq_tt). The dump follower reads 84.9,
   86.2 and 82.4 degrees at tt, ss_cold and ff_hot (stability runs below). The
   trim bench reads 0.64, 0.50 and 1.87% at tt, ss_cold and ff_hot (runs
   noise3/f_trim_tt, noise3/f_trim_ss_cold and noise3/f_trim_ff_hot), the step
   bench 40.7, 43.6 and 44.8 mV and the PSRR bench 38.3, 37.1 and 39.7 dB
   (runs noise3/f_step_* and noise3/f_psrr_*).

Line bypass through a pfet at the line's own level
   The sinks' line sits near 0.5 V, so a pfet bypass had only NG as its Vsg.
   At ss_cold it charged the 100 pF line so slowly that NGL was at 0.18 V
   against 0.51 V on NG after the noise bench's 300 us power-up, and VOUT read
   0.626 V (run noise3/n3_ss_cold, the state check refused the figure). The
   bypass is now an nfet in its own p-well tied to NG, so no junction on NGL
   is biased.

Line capacitors slowed the power-up
   With 100 pF on both lines, the bypasses loaded PGV and NG during start-up,
   and v2i and the drain amplifier slew them at about 1 uA. At ss_cold VOUT
   settled about 330 us after a 1 us ramp against about 150 us for the first
   cut, and the noise bench's state check failed again (run noise3/n4_ss_cold,
   VOUT 0.826 V). The sources' line now has 25 pF, and the drain amplifier's
   tail takes four more units while the bypass is closed. They drop out at a
   higher timer level than the bypass, so NG has settled again when the line
   lets go. VOUT now reads 1.1961 V at 150 us against 1.1943 V for the first
   cut (whole-chip transients at ss_cold in run folder noise3/scratch, su7_ss
   and sub_ss).

Line resistor biased below the sinks' Vgs
   A first cut of the 25 pF lines lowered the resistors' Vsg by about 0.1 V to
   keep their kT/C, which put them near 1 Tohm. Every operating point then
   left NGL 0.57 mV under NG, which moved the sinks by about 1.2%, while the
   same lines at a Vsg of NG sit within 0.05 mV (run folder noise3/scratch,
   dcw1 and dcw7). That is the simulator's current tolerance acting on a Tohm
   node, as on VFILT. The resistors keep a Vsg of NG.

Filtered sink line lagged a level change
   NG rises by about 1.4 mV as VSET falls from 0.40 to 0.18 V, because the
   reference runs at a Vds of VSET. The filtered line follows such a change
   only over seconds, so in the output-range walk, which starts at level 48,
   the sinks ran up to 5% short at the bottom of the band. The largest step
   read 15.80 mV at tt and 15.96 mV at ff_hot at slope 15 (runs noise3/v2_tt
   and noise3/v3_ff_hot). A cap from VSET to NGL moved the line the wrong way
   and read 16.02 mV (run noise3/v4_tt). A second tap tree with its taps in
   reverse order now gives VSETB, which falls as VSET rises, and a cap from
   VSETB to NGL of about 1% of the line's capacitance moves the line with the
   level at once. The sinks' current curves near the bottom of the range, so
   the linear correction leaves the lowest steps at slope 15 high. The largest
   step now reads 15.36 mV at tt, 15.30 at ss_cold and 15.64 at ff_hot,
   against 14.29 for the first cut, with VOUT low at 1.189, 1.193 and 1.183 V
   and VOUT high at 1.405, 1.404 and 1.406 V (runs noise3/f_vspan_tt,
   noise3/f_vspan_ss_cold and noise3/f_vspan_ff_hot, both bypasses open
   through every walk).

Drain amplifier short of margin while its line is bypassed (steered DAC, not taken)
   The stability bench takes its operating point from 150 us of power-up, and
   at ss_cold the DAC's line bypass is still closed then. With 100 pF on NG
   through a W 1 L 0.5 switch and four boost units in the tail, the drain
   amplifier reads 43.5 degrees there against 45 (run noise3/f_stab_ss_cold,
   46.5 in the negative polarity), and 68.4 and 60.9 at tt and ff_hot, where
   the bypass has opened (runs noise3/f_stab_tt and noise3/f_stab_ff_hot). The
   loop gain falls to -136 degrees from 100 to 500 kHz, which fits the line's
   pole and the zero of the switch's few kohm on either side of the crossing.
   A try with 50 pF on the line, a W 1 L 20 switch (about 100 kohm, to put
   that pair well below the crossing) and two boost units left VOUT at 0.934 V
   after the 150 us power-up at ss_cold, so the stability and step benches
   refused their figures (runs noise3/g_stab_ss_cold and
   noise3/g_step_ss_cold), and it was not taken. The next try keeps the boost
   and the 100 pF and only raises the switch's resistance, or switches more
   Miller capacitance in while the line is bypassed.

DAC line bypass opened during a slow VIN ramp (steered DAC, mended, not taken)
   The DAC's timer discharges its cap from a sink copy as soon as the
   reference carries any current, and on a 1 ms VIN ramp that is far faster
   than the ramp lifts the cap, so the line bypasses open while VIN, the core
   and the converters are still rising. The lines then hold wrong gate
   voltages for their time constants of seconds. The start-up bench's state
   check at the end of the 1 ms ramp (SLOPE_NEG high, level 55, slope 15) read
   VOUT 1.2060 V against 1.3000 at tt and 0.4466 V against 1.1696 at ff_hot,
   so the core's settling row gave no figure there (runs noise3/f_startup_tt
   and noise3/f_startup_ff_hot). ss_cold and the 1 us ramps pass. The timer
   must hold its cap at VIN until VIN is up, as the PTAT filter's timer does
   with its supply detectors, or take the PTAT filter's own release. That is
   not built.

Third noise attempt not taken
   The steered DAC above met the noise row (63.9 to 64.2 uVrms with the
   stepped amplifier, 76.0 and 78.4 uVrms at tt and ff_hot with the
   continuous one before its sinks grew). Its line bypass was then driven
   from the PTAT filter's release, which mended the start-up row on the
   1 ms ramp (27.1, 41.6 and 18.0 us, VOUT within 14 mV after both ramps).
   Three compensations for the drain amplifier's bypassed state (a 100
   kohm resistor in series with the bypass and a switched 12 pF Miller
   capacitor, the capacitor alone, and a second capacitor equal to the
   fixed one) each left VOUT unsettled after the 150 us power-up at
   ss_cold, and without them the margin read 42.6 degrees against 45.
   The step and ramp benches at ss_cold were also refused with VOUT
   unsettled after that power-up (1.5675 V against 1.4914 V). Both rows
   were met by the first cut's DAC, so the steered DAC was not taken and
   the design keeps the first cut's DAC. The noise row stays open after
   three attempts. Schematic, branches noise3 and dacfix, run folders
   noise3/f_*, dacfix/b_*, dacfix/a_stab_ss_cold to d_stab_ss_cold and
   ampnoise/a1_step_ss_cold.

Sinks 1 to 4% short of their reference
   The nfet sinks sit at FB (0.17 to 0.47 V) while their diode reference sat
   at 0.6 V. Even in weak inversion and at L 14 the output conductance left the
   sinks 3 to 4% short at FB 0.17 V. A small amplifier now holds the
   reference's drain at VSET, where the loop holds FB, and the pfet copies and
   sources are cascoded, which brings the DAC within 0.12% of its reference at
   every corner.

Drain amplifier starved at low VSET
   With an lvt input pair its tail node sat at VSET plus 0.2 V at ff_hot, below
   the nfet load's Vgs. A pfet_01v8 pair lifts the tail clear of the load.

Drain amplifier in the regulator's loop
   Sensing FB put the amplifier and the sink gates inside the regulation loop.
   It now senses VSET, which carries no loop signal.

Long pfet_01v8 needs 1.4 V of Vsg
   The v2i output device at W 4 L 20 left the OTA no range at ss_cold. The
   converters and the DAC use pfet_01v8_lvt, whose longest model bin is 20 um.

Lift 1.2% high
   The kit's pnp gives a delta VBE 1.2% above V_T ln 8, so R_V is 89 units
   instead of 88.

Converter OTAs with 34 to 48 degrees of phase margin
   The stability bench opens each converter at its input gate on R_V or R_F.
   With 6 units of MOS capacitance on PGV and PGF it read 36.5 and 34.5
   degrees for v2i and 45.9 and 42.6 for v2i_flat at tt and ss_cold (worst
   of both polarities, run folders stab_tt_2 and stab_ss_cold_2). The loops
   cross near 0.5 MHz, where the poles at X and at the mirror already cost
   most of the phase. With 12 units the crossing halves, and v2i reads
   56.4, 54.4 and 55.2 degrees and v2i_flat 64.0, 61.0 and 66.8 at tt,
   ss_cold and ff_hot (run folders stab_tt_c1, stab_ss_cold_c1 and
   stab_ff_hot_c1). PGV and PGF slew about twice as long at power-up (1 uA
   into about 50 pF), and the stability bench's 150 us power-up transients
   still settle at every corner.

Branch with the stability bench, drift rule and placed trim levels not taken (open)
   The larger converter capacitors and the DAC drain amplifier's Miller MIM
   above were built together with a stability bench, a CI row for the
   filter corner, a planted fault that feeds the start-up injectors from
   VSS, the ring drift rule (a 0.3 us settle, then 10 periods counted only
   if VOUT moves by less than 0.3 mV across them) and trim levels placed by
   a first reading at 27 C. A clean-clone CI run of that branch missed two
   rows that are met here. The trim at ff_hot measured at levels 44 and 55
   (1.14 and 1.30 V), chose slope 6 where 7 was needed and read 3.14%
   against 2.5, because the stored constants are fitted only from 1.25 V
   up. The step bench at ff_hot found the core at 0.007 uA in its
   negative-polarity, top-of-band case, and the cause was not isolated
   among the changes. The planted fault made the iq bench refuse its figure,
   which signoff counts as an error and not as a caught fault. None of it
   was taken. The placed trim levels have since come back with constants
   fitted down to 1.11 V (Constants that let each corner follow -20 C). Its figures otherwise: stability 54.4 degrees at worst, filter
   corner 0.83 to 1.50 Hz, trim drifts under 0.21 mV at tt and ff_hot. The
   dead core in the step bench is explained under Benches and tools: the
   loop probes alone were enough to make that case's operating point fail.

Drawn PTAT core
---------------

Gate contacts over the whole finger of the lvt pair
   The pair's two rows share a tail stripe, which runs in first metal past
   the upper row's gate contacts. With polycov 50 alone the kit generator
   still drew the contact's first metal over the whole 20 um finger, and
   Magic's DRC found 18 met1.2 errors where the stripe passed. The rows now
   set viagate 50 as well, which halves the metal with the contact.

Third metal joined to a MIM bottom plate
   PG was first taken off the compensation capacitors' bottom plates in third
   metal. signoff's Magic deck found 5 capm.11 errors (MIM to unrelated third
   metal under 1.34 um) at the joints. PG now leaves through the
   fourth-metal strip that the generator draws on each plate's right side.

Extracted core started late in the whole chip
   With the drawn core's extracted netlist in the whole chip, the start-up
   bench at ss_cold took 73.8 us after a 1 us VIN ramp against 45.5 us on the
   schematic (runs core2/ext_ss_1u and core2/sch_ss_1u), and on the 1 ms ramp
   the core only started as VIN reached 1.70 V. Nothing holds the latch node
   RUN during the ramp, because EN rises with VIN, so RUN settles where its
   capacitances put it. In the layout its second-metal tracks ran next to PC
   and RUNB in both halves of the channel (19.8 and 21.3 fF), and with 21.7 fF
   to VIN they lifted RUN to 0.69 V at the end of the ramp against 0.58 V on
   the schematic. That is close to the trip point of the RUN inverter, so RUNB
   sat at 0.72 V instead of VIN and the injectors ran with less gate drive.
   Moving those three couplings to VSS in the extracted netlist alone brought
   the core's start from 40 to 50 us back to 12 to 20 us after the ramp, which
   confirmed the cause (run core2/probe_ext_a against core2/probe_ext).
   RUN's tracks now sit between VSS and TAIL below the channel and between B
   and A above it, which cut the coupling to PC to 1.7 fF and gave 51.1 us
   (run core2/fix1_ss_1u). The latch capacitor also grew from 8 by 8 to 8 by
   14 um in the schematic and the layout, so RUN ends the ramp at 0.48 V (run
   core2/probe_fix1_cr14, a trial on the extracted netlist). With
   both, the extracted core in the whole chip settles in 41.4 us at ss_cold,
   27.1 us at tt and 17.8 us at ff_hot after the 1 us ramp (runs
   core2/fix2_ss_1u, core2/fix2_tt_1u and core2/fix2_ff_1u). On the 1 ms ramp
   it has settled before VIN reaches 90% at all three corners (runs
   core2/fix2_ss_1m, core2/fix2_tt_1m and core2/fix2_ff_1m), with the mirrored
   core current at 1.011 to 1.014 of V_T ln 8 / R_P over the six runs. These
   figures are from the extracted core, the rest of the chip being schematic.
   The 1 ms ramp was not probed node by node, so we only know that the same
   fix mends it.
   At ss_cold the step bench reads 42.7 mV of undershoot and the loop bench
   47.4 to 76.8 degrees of phase margin and a gain of 3.04 (runs
   core2/fix2_step_ss and core2/fix2_loop_ss). The chip's configuration
   still simulates the core's schematic (with the larger latch capacitor),
   because the stability bench's probe of the core loop exists only there.

Benches and tools
-----------------

Output-range walk read holds that had not settled
   The walk was driven by behavioural sources whose values jumped at each
   hold, and its 3 mA load switched in one step. The timestep collapsed at
   every jump, 144,000 Newton iterations a run, and some holds were read
   before VOUT had settled. The steps read 13.95 to 14.60 mV at tt against
   the 14.29 mV that one level code gives, and level 0 at slope 0 read
   0.374 V against 0.514 V. PWL sources with 20 ns code edges and 1 us load
   edges (tools/vspan_codes.py) need 60,000 iterations and read 14.24 to
   14.29 mV at tt. Holds of 4 us in place of 8 left the level-0 and 3 mA
   holds up to 10 mV and 1 mV short, so the holds stay at 8 us.

Benches' power-up lost the core at ff, 1.89 V, -20 C (open)
   The benches take their operating point from a 150 us power-up transient
   (ngspice's ``optran``) at a 100 ns step. At ff, 1.89 V, -20 C, low
   passives, it ended with no core current at every load of the loop bench,
   and with a 1 us supply ramp in ``optran`` the core stayed dead too. The
   startup bench starts the core there in 23.6 us from a 1 us ramp, and the
   same power-up at a 10 ns step leaves it running, at about ten times the
   CPU. The crossing's loop figures come from that step, and the other
   benches were not run there. Schematic with the extracted core, runs
   cross_loop/ff_cold_high, now/loopramp_ffc, now/loopfine_ffc and
   startup_ffc.

CI over its CPU budget (open)
   The clean-clone CI run of 0d81e53 took 184.2 CPU-minutes against the 180
   that fit a 2-core machine, where the run of 89b6fc5 with the same benches
   had taken 162.8 the same day. Every bench was slower in both runs than
   before, so the machine's speed moves the figure by tens of minutes. The
   loop bench grew by one closed-loop AC run a case, and it repeats its
   150 us power-up for every operating point and AC run, seven a case.
   Taking the power-up once a case, with the state checked for every AC
   run as the stability bench does, is the cut not yet made. The runs of
   ec9314f, 8b03967, ab92439 and fc6b337, with the 30 samples of the new
   low_end bench, took 166.6, 181.4, 187.4 and 209.1 on the same circuit.

Whole-chip runs slow from their device count
   A clean-clone CI run took 190 CPU-minutes against the 180 that a 2-core
   machine allows, most of it in BSIM4 evaluation. Parallel units were
   drawn as one instance each (48 filter replica units, 50 pass device
   fingers, the converters' 12 gate capacitors and others), and the tap
   selector carried a pfet beside every nfet switch, although the taps sit
   at 0.17 to 0.47 V where those pfets are off. The selector is now nfets
   alone, and each group of units that shares all four terminals is one
   instance with mult, which the kit's mismatch model scales as the same
   number of units. The whole chip went from 752 to 451 MOS instances. The
   output-range walk at tt took 113 s for 63,400 iterations, against 212 s
   for 60,900 with the selector change alone, with the same figures (VOUT
   low 1.1871 V, high 1.4086 V, steps 14.25 to 14.28 mV). The start-up
   bench at ss_cold read the same 37.5 us in 53 s. Schematic, vspan,
   startup, stability and iq benches, run folders vspan_tap,
   vspan_merge and startup_merge.

Chip targets without the drawn core
   Once the whole-chip configuration simulated the extracted core, every
   bench run from a tree with netlists but no layout stopped with "there
   is no file build/layout/ptat_core.gds" and gave no figure. make check
   already built the layout, but make typical, make sim and make crossings
   did not. They now depend on the layout too, and a fresh clone's make
   typical built it and ran.

Drawn core's row read the drop on R_P
   The drawn core's own bench first read the drop on R_P against V_T ln 8.
   The start-up injectors also feed R_P, so a core held by them would have
   passed. The row now reads the mirrored copy's current, which gave 1.012 to
   1.014 at the three corners on the extracted layout.

Trim check from a half-settled operating point
   In a clean-clone CI run at 2a2ebb6 the trim bench read freq_track 6.16% at
   ss_cold, because its 27 C check ran 6% fast. Newton, gmin and source
   stepping had all failed for that run, and ngspice fell back to its
   default 10 us transient, which left VPTAT 8% low and VOUT 21 mV high (the
   state check allows 20% and 25 mV). The trim runs now set that fallback to
   150 us, as the loop bench's power-up, and the same bench then read 0.52%
   at ss_cold, with VPTAT at 1.002 V in the 27 C check.

Free op after the power-up transient at ss, 1.71 V, 85 C
   The loop bench solves ``op`` again after its 150 us power-up transient. At
   that crossing the solve landed on the core's zero-current state at three
   of four loads, and the sign check's second ``op`` moved to another state
   (loop_sign -96.7). The step bench had the same fault at ff_hot and now
   starts its transient from the power-up state itself. Once the tap
   selector lost its idle pfets and parallel units became one instance
   each, the loop, psrr and step benches gave figures at that crossing with
   the core running (phase margin 51.3 degrees, undershoot 49.1 mV), and
   so did the later ``make crossings`` at bf3f130. Which change removed the
   fault was not isolated.

Cold starts were not cold
   ngspice takes a source's DC value for a transient's operating point when it
   has one, so the first system runs started from a powered chip. The drivers'
   DC values are now their starting values.

Temperature does not change in a control loop
   option temp inside a .control loop leaves the kit's devices at the deck's
   .temp, because their parameters are evaluated when the deck is read. Runs
   at other temperatures are separate decks with their own .temp.

Command benches see only their listed cells
   A command bench's netlist holds the cells named in its cell key, so the
   whole chip needs all of them listed.

Trim model with a fixed relative curvature
   A procedure that fitted f(27 C) against VOUT and stored a relative
   curvature in temperature left 5% on an alpha-power ring, because the
   ring's sensitivity to VOUT itself changes with temperature. The procedure
   now fits an alpha-power law with a falling threshold and stores only its
   exponent.

Trim constant fitted at one corner
   ALPHA fitted to the tt rows alone, with no curvature in temperature, made
   the production fit predict the -20 C frequency 2.7% high at ff_hot, so the
   procedure chose slope 6 where 7 was needed and the trim bench read 3.06%
   against 2.5% (CI run of 2026-12-23). The ring's log frequency bends more
   in temperature than the law allowed. The law now carries a stored
   curvature that is zero at 27 and 85 C, and both constants are fitted
   jointly over the three corners of the characterisation.

Constants that let each corner follow -20 C
   With the characterisation extended to 1.12 to 1.47 V and the trim's levels
   placed around each die's range, a joint fit to every row from 100 MHz,
   with each corner's threshold slope and mobility exponent free over all
   three temperatures, gave ALPHA = 0.980 and CURVATURE = -3.30e-6. Run on
   readings interpolated from the table, the procedure then read the ff_hot
   die again at levels 44 and 53 and chose slope 6, which the table puts at
   -3.25% at -20 C. The corners' parameters had taken up part of their -20 C
   rows, which a die's fit never sees. Each corner's parameters now come from
   its 27 and 85 C rows alone, the curvature from what they miss at -20 C,
   and only rows from 100 to 300 MHz are fitted. The same check then chose
   slope 7 (-0.95% at -20 C, -1.90% at 85 C). Table of ``make replica-char``
   of 2026-12-24, with the check in a one-off script.

Trim at ff, 1.71 V, 85 C (open)
   At the ff_hot_low crossing (ff, 1.71 V, low passives) the trim bench read
   freq_track 2.58% against 2.5, with the 85 C check 2.58% below 27 C against
   a prediction of 1.36% from the placed levels (0.61% from levels 50 and
   60). The procedure chose the same codes as at ff_hot (level 49, slope 7,
   falling), and its readings at slope 0 matched ff_hot within 0.6%. With the
   slope code set, VOUT at 85 C sat 11.0 mV below the design equation against
   7.1 mV at ff_hot, while at slope 0 both sat 5.3 mV below. The slope DAC's
   falling lift is thus about 4 mV too large at the low supply when hot, and
   a procedure that reads only at slope 0 cannot see it. A reading with the
   provisional codes at 85 C, or a DAC that keeps its lift at 1.71 V, is the
   next step. Schematic, run folder trim3/trim_x_ff_hot_low. ff_high_rc read
   1.99%, ss_low_rc 0.29% and ss_cold_typrc 0.63% (trim3/trim_x_ff_high_rc,
   trim3/trim_x_ss_low_rc, trim3/trim_x_ss_cold_typrc).

Replica summary looked for a run at exactly 1.30 V
   The first ``make replica-char`` with targets from 1.12 to 1.47 V stopped
   after the 18 tt runs, because the summary took its CPU figure from the
   27 C run aimed at 1.30 V and there was none. It now takes the 27 C run
   nearest 1.30 V. The tt table was kept and the other two corners ran on.

Supply AC source left on in the loop bench
   The shared drivers gave VIN an AC magnitude of 1, so the loop probe's runs
   also saw the supply. At ff_hot this swamped the return ratio and the bench
   reported positive feedback. VIN now carries no AC, and the PSRR bench sets
   its own after each reset.

Operating point on the core's zero-current state
   After a reset the operating point of the whole chip can land on the
   self-biased core's zero-current state, although the start-up circuit never
   leaves it there on a real ramp. The quiescent-current bench now starts
   cold and measures from 240 to 260 us, after the filter bypass has opened.

Each run numbers its plot from one counter
   After two op runs the first AC run is ac2, not ac1, so names such as
   ac1.v(vout) are not found. Decks read results through $curplot.

An AC run finds its own operating point
   In the whole chip an AC analysis can land on another state than the op
   just before it. Loop figures are taken only where the state and the curve
   agree with a live core.

Vectors lost between plots
   Vectors made with let stay in the plot where they were made, so a loop of
   op runs lost them. The ladder bench copies results back with setplot.

Comparisons in let read as redirection
   In a control block "<" and ">" inside let are taken as file redirection,
   and the state check made no vector. The decks use lt and gt.

Parallel runs of one bench share a folder
   signoff sim empties its output folder, so two corners run at once must
   each have their own --out.

Transient operating point before a transient analysis
   When Newton, gmin stepping and source stepping all fail, ngspice falls
   back to a transient of 100 time steps for the operating point. With a
   50 ps step that is 5 ns, and the trim bench's check run at -20 C started
   from a dead chip. In the step bench an op after a transient in the same
   deck also came up dead at tt. Set by the optran command after the last
   reset, ngspice 45 runs the whole optran transient before a transient
   analysis too (1 uA into 1 nF reads 150 mV at the start of a transient
   after 150 us of optran). The trim and system benches keep the seeded
   operating point, and their state check stands guard; the loop, PSRR,
   noise, stability and step benches use optran, which signoff reports as
   the transient fallback.

Step bench started from a half-started chip
   With only the four 0 V loop probes added to the leaf cells, the step
   bench at ff_hot printed 506.6 mV of undershoot. In its negtop case
   (SLOPE_NEG high, level 61) the op needed source stepping, and the
   transient's own operating point then failed all three methods and fell
   back to 100 steps of 10 ns. The transient began with VOUT at 1.78 V and
   12.9 mV across R_P instead of 65 mV, while the state check read the
   separate op, which was right. The earlier branch's dead core in the same
   case fits this fallback. The step bench now starts every case from
   150 us of optran and reads its state from the transient's first point.
   At ff_hot it reads 37.10 mV with the probes, against 37.09 mV before
   them (schematic, run folders step_ff_hot_probes, step_ff_hot_optran and
   step_ff_hot_base).

Ideal load current during a power-up transient
   The stability bench first loaded VOUT with an ideal 1 mA sink. In the
   power-up transient that sets its operating point, the sink pulls VOUT as
   far as 1.7 V below ground before the regulator starts, and after the
   DAC's Miller MIM grew to 45 by 45 um the core stayed dead in the
   positive case at tt (VOUT 0.30 V, 0.04 mV across R_P, run folder
   stab_tt_c2). With no load,
   with a 1.3 kohm load, or with the smaller MIM the same transient starts
   the core, and a real 1 us ramp of the whole chip starts it with either
   MIM and settles VOUT to 1.3018 V by 150 us. The load is now a resistor,
   which draws nothing until VOUT rises. The loop bench still applies ideal
   sinks of up to 3 mA through its power-up transient.

Output range read before VOUT had settled
   Each setting of the output-range bench followed a level-0 hold, and at
   ss_cold the low gear slews VOUT from 0.45 V to the band in about 7 us, so
   the first band level read 10.7 mV low and the largest step read 22.8 mV.
   Every setting now starts with one unread hold at its lowest level.

Hold read across a code edge
   The output-range post interpolated the hold index between time points
   0.4 us apart, and a point after the next code edge read hold 35 as index
   12. It now takes the last time point before each hold's end.

