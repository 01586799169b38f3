Design review
=============

The specification, the plan and the locked rows were read by reviewers who had no part
in the plan, and each failing case was worked out as a calculation from the kit's model
parameters, partly in Python. No circuit had been simulated for rows R1 to R11. A second
reading of the plan added two cases (S1 and S2).

The first-cut circuits then changed the plan in a few places. A copy of the project with
those changes was read and simulated, which gave rows V1 to V6. Next the netlists and
pulse waveforms of the first-cut channel were read, and the channel was run at tt
through cases that no bench held. Three of them failed (rows L1 to L3). The change that
answers them was read against the specification and the plan alone and worked through
with first-principles numbers, without simulation (rows C1 to C5). Rows X1 to X3 come
from the records outside CI (``make crossed`` and ``make vddi``).

The signed-off channel was then read again: its netlists, both layouts (measured in
KLayout from the GDS of a whole run), the model's fit and its tests, and the channel was
run at tt and ss_cold through cases that no bench held (rows D1 to D11). The plan of the
binary path was read by first-principles numbers without simulation, and its row B5
falls on the analog channel. Rows P1 to P6 are the reading of the pole-zero cell and
the input cascode as built (see after the table). Row H1 comes from the pulse bench at
ss_cold and tt with a steady current added into IN, on a scratch copy.

The table keeps every finding with its severity, the fix that went into the design, and
the row or record that now covers it. A failing case keeps the figures that showed it.
The figures of a covering row are in the datasheet, and those of a record or of a later
failure are in the design notes. "Schematic" means the transistor netlists of the
blocks with estimated wire loads, and "extracted core" means the preamplifier and the
shaper as extracted by signoff from their layouts, with the other blocks as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The bootstrapped Mfs gate took its DC level through an off device, so gmin and
       junction leakage set tau_d and the node needed 0.1 s after power-up.
     - serious
     - A defined DC path from the replica gate: ten fully-on pfet_01v8_lvt devices in
       series (6 to 13 MOhm over the corners, from a scratch operating-point run of the
       chain alone).
     - Pulse bench prints the Mfs gate less its replica, held by the project's row
       ``mfs_gate_offset`` (within 2 mV). The start-up bench ramps from zero.
   * - R2
     - VREF_SH made as IREF times a poly resistor left its window at ss_cold and ff_cold.
     - serious
     - VREF_SH = 0.34 VDD from 17 and 33 equal res_high_po segments, 10.9 pF MIM filter;
       wide pfet_01v8_lvt follower.
     - Linearity row at every corner, which prints the shaper output extremes; pulse
       bench prints VREF_SH.
   * - R3
     - No port lay on either loop, so double injection could not open them.
     - serious
     - FB pins on the preamplifier and the shaper, joined to the summing nodes in
       ``khasp_channel``; the loop bench builds its own top with probes there.
     - ``preamp_phase_margin`` and ``shaper_phase_margin`` at 0 and 30 pF, every corner.
   * - R4
     - With the body on VSS, Mfp needed a gate above the supply.
     - serious
     - Mfp, Mfs and their replicas are nfet_01v8_lvt with the body on the source
       (isolated p-well).
     - Pulse bench prints VDD less each replica gate, held by the project's rows
       ``replica_headroom_fp`` and ``replica_headroom_fs`` (at least 0.15 V).
   * - R5
     - Reference-device noise mirrored by about 30 into the fold sink.
     - serious
     - RC filters on the sink and load gates, and the cascode gate generators fed from
       the filtered lines. The sink was also degenerated (see the design notes), because
       its own channel noise matched the input device's.
     - ``enc`` row at every corner, with the bias block in the .noise netlist.
   * - R6
     - Start-up slower than 100 us with a 5 MOhm Mfp, and a bench watching only OUT
       passes falsely.
     - serious
     - A shorter reset than the plan's 0.5 us (the design notes give Mfp's resistance),
       and the start-up bench reports the later of the preamplifier output and OUT.
     - ``startup`` row at every corner.
   * - R7
     - Peaking time over 25 ns at ss_hot.
     - serious
     - Nominal peaking time, measured from the half-charge point, centred between its
       ff_cold and ss_hot ends.
     - ``peaking_time`` row at every corner.
   * - R8
     - The gain chain gave 2.35 mV per 1,000 e, and a small Cinj lost more at cap low than
       Cf, failing the calibration row at ff_hot.
     - serious
     - One MIM unit cell (5 um by 5 um) for Cinj, Cf, Cc, Cf2 and the bootstrap divider;
       Cc and Cf2 set by simulation.
     - ``gain`` and ``main_function`` rows at every corner.
   * - R9
     - Trim ends: code 0 left Mfs without current, code 15 pushed the replica gate above
       its ceiling.
     - moderate
     - IFS is a base current plus binary branches, 0.5 to 1.44 times nominal.
     - Trim sweep record (codes 0, 8 and 15 at tt and ss_cold), ``make trim``, recorded
       in the design notes.
   * - R10
     - Pile-up at high occupancy is invisible to a polynomial model.
     - moderate
     - The model carries Mfp's large-signal current, read from a DC sweep of the
       preamplifier at each corner, and the preamplifier's range.
     - ``make pileup``: negative charge takes the preamplifier out of its range at 30 to
       50% occupancy, positive charge never in the model (design notes, Records outside
       CI, and row H1).
   * - R11
     - CI time.
     - moderate
     - CPU time of each bench recorded in the design notes.
     - The CI run's own time, recorded in the design notes.
   * - S1
     - The start-up record ended at the limit, and a railed preamplifier read as
       settled against the end of its own record.
     - serious
     - The record runs to 300 us and is judged against the operating point solved on
       its own at full supply; the bench fails when that point has the preamplifier
       output more than 5 mV from IN, or when either node is outside 1 mV at the end.
     - ``startup`` row, and the project's row ``preamp_settle``.
   * - S2
     - The nfet DC path of the Mfs gate had no gate headroom at ss_cold.
     - serious
     - The DC path is a chain of pfet_01v8_lvt devices with their gates on VSS and the
       n-well on the replica side, so it keeps about 1.2 V of gate drive at ss_cold.
     - Project's row ``mfs_gate_offset`` at every corner.
   * - V1
     - The gate charge of Mfs (then W = 0.42 um, L = 8 um) was a large share of the
       one-unit Cf2, so the shaper gain differed by 2.4% between polarities at 12,000 e
       (ss_cold) and linearity stood at 1.79% there.
     - moderate
     - Mfs shortened to L = 6 um with nine replicas. Weak inversion and a two-unit Cf2
       were tried and dropped (design notes, "Weak-inversion Mfs broke linearity").
     - ``linearity`` row at every corner.
   * - V2
     - The peaking time at ss_hot was 0.1 ns inside the row, and a 10 mV offset of the
       Mfs gate, allowed by the project's own row, pushed it out.
     - moderate
     - Peaking re-centred on the schematic, and the Mfs gate row tightened to 2 mV. The
       centring of the drawn core is in the design notes ("Peaking-time margin below
       0.75 ns").
     - ``peaking_time`` and ``mfs_gate_offset`` rows.
   * - V3
     - The start-up figure left out the Mfs gate, which settles last (about 74 us at
       ss_hot).
     - moderate
     - The start-up bench prints the Mfs gate's settling time.
     - Project row ``mfs_gate_settle``.
   * - V4
     - ``rshunt`` was no longer needed for convergence, and it moved ENC by flipping the
       sign of the nanovolt Vds across the DC-path devices.
     - moderate
     - Removed, and the operating point converges at every corner without it. The design
       notes ("ENC depends on the sign of a nanovolt") give the share of the ENC figure
       that this model choice carries.
     - ``enc`` row, and the pulse bench's operating-point checks.
   * - V5
     - The degeneration resistors were 1 um wide, a width that the kit's generators do
       not draw.
     - minor
     - 1.41 um wide with the length rescaled (resistance within 0.6%).
     - The schematic, and LVS of the drawn preamplifier in its configuration of kind
       analog.
   * - V6
     - A comment gave the replica node's sink as 5.5 uA; it is 6.5 uA.
     - minor
     - Comment corrected.
     - none needed
   * - L1
     - A 10 mV step with a 1 ns edge on the shared VDD moved OUT by -539 mV at tt,
       because the source of the pfet input is the reference of IN while the strip is
       referenced to ground.
     - serious
     - The input device, its DC replica, the Mfp replica mirror and the deep n-wells
       under Mfp and its replica are on their own pin, VDDI. Every bench feeds VDDI, VDD
       and VSS each through 1 Ohm from a source of its own.
     - Supply bench, held by the project's row ``supply_rejection`` (VDD step at most
       2,400 e).
   * - L2
     - The fixture's regular transmission gate, clocked at 40 MHz into two 1 pF cells,
       wrote 12% less than the continuous output at the peak, because it is weak at OUT's
       baseline.
     - serious
     - Write switch of nfet_01v8_lvt (W 8 um, L 0.15 um) and pfet_01v8_lvt (W 16 um,
       L 0.35 um), held closed in every bench's fixture.
     - Write bench, held by the project's row ``write_error`` (at most 2%).
   * - L3
     - The hold capacitors on GFP and VGR were off nfets with the drain on the node, so
       they added only junction capacitance.
     - serious
     - Both are MOS capacitors with the gate on the node and the rest on VSS. XCG has
       since become a MIM capacitor to VDDI (row D1).
     - ``startup``, ``mfs_gate_settle`` and the pulse rows at every corner.
   * - C1
     - At ss_cold OUT's range lies where the nfet of a regular gate is off and its pfet
       is in weak inversion, so a regular gate cannot write it.
     - serious
     - The lvt switch of L2, sized at ss_cold. The written amplitude is compared before
       the switch opens. The opening's own charge injection is printed and belongs to
       the pipeline's switch.
     - ``write_error`` at every corner, and a write at both range ends at ss_cold,
       recorded in the design notes ("Write switch too weak at OUT's baseline").
   * - C2
     - With the Mfp replica mirror on VDD and its input copy on VDDI, the replica gate
       lost every millivolt by which VDDI exceeded VDD.
     - serious
     - The replica mirror (XMPF, XMPG) is on VDDI, and ``replica_headroom_fp`` now reads
       VDDI less the replica gate.
     - ``make vddi`` (VDDI 0.1 V above and below VDD, every corner), recorded in the
       design notes, and the project's row ``replica_headroom_fp``.
   * - C3
     - Deep n-wells on VDD would be forward-biased by their p-wells while VDDI rises
       first.
     - serious
     - The deep n-wells under Mfp and its replicas are drawn on VDDI.
     - Start-up bench in three orders (together, and each supply 10 us ahead), held by
       ``startup`` and ``preamp_settle``. Magic extracts no well junctions, so the
       p-well to deep n-well diode is in neither the simulated netlist nor LVS. The
       deep n-well tie to VDDI is drawn by the layout script, and no check covers it.
   * - C4
     - A loop bench with ideal neighbours misstates each loop near crossover.
     - moderate
     - ``preamp_loop`` and ``shaper_loop`` are the channel's loop bench with one block
       drawn and the others as transistor schematics.
     - Phase-margin rows of ``signoff/khasp_preamp.toml`` and
       ``signoff/khasp_shaper.toml``.
   * - C5
     - The benches' VSS was ideal.
     - moderate
     - VSS is fed through 1 Ohm like VDD, and the supply bench steps it by 10 mV.
     - Supply bench prints ``vss_step_e``, now held by the project's row
       ``supply_rejection_vss`` (row D1).
   * - X1
     - Crossed corners (each process extreme at the other supply end, and the passives
       against the transistors) were never run.
     - moderate
     - ``corners/khasp_crossed.toml`` adds eight crossed corners to the channel's
       configuration; ``make crossed`` runs the pulse, loop, start-up, calibration and
       linearity benches there.
     - ``make crossed``, recorded in the design notes.
   * - X2
     - At ss_cold_hv and ff_cold_rc_high the shaper's loop read a phase margin of 440
       degrees. Its return ratio leads through 180 degrees at a resonance near 30 kHz,
       far below crossover, and the phase was unwrapped from 1 kHz.
     - moderate
     - The measurement reads the phase at crossover as a lag of 0 to 360 degrees, with a
       unit test of such a resonance.
     - ``make crossed``, recorded in the design notes, and the unit test.
   * - X3
     - With VDDI 0.1 V below VDD at ss_cold (VDDI at 1.52 V, below the specified supply
       range) the input DC falls, the NMOS cascode of the fold leaves saturation and the
       gain drops (``make vddi``, figures in the design notes).
     - moderate
     - None in this design. A lower fold node costs the sink its saturation at every
       corner (design notes). VDDI must stay within the specified supply range.
     - ``make vddi``, recorded in the design notes.
   * - D1
     - A 10 mV VSS step with a 1 ns edge moved OUT by 35,390 to 40,174 e over the five
       corners. The VREF_SH filter and the fold cascode's gate line returned to VSS, and
       in the preamplifier layout FB's straps ran over VSS dummies (22.5 fF from IN and
       FB to VSS).
     - serious
     - The VREF_SH filter, the Mfp replica's gate hold (XCG) and the preamplifier's
       output load return to VDDI, and the input device is cascoded (XM6, gate on the
       input-DC copy A), so the fold node no longer reaches IN. Returning VCN to VDDI, as
       first planned, made the step worse, because the fold sink's output conductance
       then turned the step into an offset at IN (design notes, "VSS paths"). In the
       layout FB's straps cross capacitor dummies now on VDDI, over a VDDI shield.
     - Supply bench, held by the project's row ``supply_rejection_vss`` (VSS step at
       most 2,400 e). It reads 3,097 to 3,513 e and stands in signoff/pending with three
       attempts: VREF_SH still takes 0.66 of the step from its divider, and the
       pipeline cell, the shaper and the buffer return to VSS.
   * - D2
     - The pipeline write kicks OUT by +25 and -20 mV for about 1 ns at every clock edge
       with no signal, which a discriminator on OUT would see as 10,000 e spikes.
     - serious for the binary path
     - Input low-pass and hysteresis in the discriminator (row B1 of the binary path's
       review), which is not built yet.
     - The hit bench with the write running, which comes with the discriminator. It
       stands in signoff/pending until then.
   * - D3
     - The write row was read at one clock phase. At ss_cold the written amplitude
       against the held output ranged from -1.4 to +1.9% over four phases, against the
       1.09% reported at the bench's one phase.
     - moderate
     - The write bench steps the clock's phase over four values across the 25 ns period,
       and ``write_error_pct`` takes the worst, printed with its phase.
     - ``write_error`` at every corner. The failing case was not reproduced on the
       channel with the pole-zero cell: every phase reads +0.41 to +0.68% at ss_cold
       (design notes).
   * - D4
     - Periodic 24,000 e hits at 4 MHz moved the baseline by -7.8 mV (tt) and -7.1 mV
       (ss_cold), because the shaper did not cancel the preamplifier's 0.34 us decay.
     - serious for the binary path
     - The pole-zero cell ``khasp_pzc`` (row P1).
     - Tail bench, held by the project's row ``tail_pct``, which also prints the
       baseline 200 and 500 ns after a 96,000 e hit and a 24,000 e hit 200 ns after it.
   * - D5
     - The preamplifier is 230.2 by 133.0 um and the shaper 58.6 by 88.7 um, 5.7 and 1.5
       times a 40 um pitch.
     - serious for integration
     - Every block is redrawn in one column 50 um wide, with a width row per block.
     - Not done yet. The drawn configurations of the redraw stand in signoff/pending.
   * - D6
     - Ratioed bias devices of the preamplifier are not matched: XMNB sits off the sink's
       centroid, XMA 101 um from XM1, Mfp 31.8 um from its replicas, and XM1 has no p+
       substrate ring.
     - serious
     - Reference units inside the arrays they set, replicas beside their devices, and a
       substrate ring around XM1, in the column redraw.
     - Not done yet (redraw). Stands in signoff/pending.
   * - D7
     - The preamplifier's IN and FB pins are 137 um apart, and the shaper's SUM and FB
       pins 20.6 um apart with OUT and GB between them, so the input nodes are closed
       outside the sign-off.
     - moderate
     - IN beside FB and SUM beside FB, in the column redraw.
     - Not done yet (redraw). Stands in signoff/pending.
   * - D8
     - Cf2 is one 53.8 fF unit, and the extracted FB to OUT coupling adds 4.12 fF (7.7%)
       to it, so tau_d rests on an extraction estimate.
     - moderate
     - Hold the parasitic share small in the shaper's redraw.
     - ``peaking_time``. The redraw stands in signoff/pending.
   * - D9
     - Halving the model's error, or swapping the sign of the Mfp sweep or the polarity
       gains in the fit or the model, left every test passing, and the start-up tests
       kept OUT and the Mfs gate flat.
     - serious
     - Known-answer tests of the fit from synthetic block results made from known
       parameters, with unequal polarity gains in both orders, and start-up cases where
       OUT and the Mfs gate settle last.
     - pytest (``tests/test_fit.py``, ``tests/test_post.py``). Each of the four mutations
       was applied to a scratch copy and failed a test (design notes).
   * - D10
     - The preamplifier's charge gains were fitted on the 24,000 e pulse that
       ``model_agreement`` compares on, and the shaper deck held PRE_OUT at its tt level.
     - moderate
     - The preamplifier is fitted on pulses of +/-12,000 and +/-48,000 e, and the shaper
       deck takes PRE_OUT's DC from the corner's own operating point.
     - ``model_agreement`` at every corner.
   * - D11
     - Records disagreed with the run they named (the VSS range and Cf at tt), several
       figures named no run, the review table said the plan was reviewed before any
       circuit was drawn, the datasheet said "we measured" of a simulation, two test
       fixtures named no generator, and no run measured the peaking margin.
     - moderate
     - Figures regenerated from one named run, the wording corrected, a committed
       generator for the fixtures, and a project row ``peaking_margin``.
     - A read of the documents; ``peaking_margin`` in every run (in signoff/pending while
       it is missed).
   * - B5
     - The preamplifier's decay left a tail of the other sign of about 6.6% of the peak
       some 140 ns after a hit (+15.2 mV at tt after a -96,000 e hit with POL positive,
       against a 15.0 mV trip), so every full-scale calibration cycle would give a false
       hit.
     - moderate
     - The pole-zero cell ``khasp_pzc`` (row P1).
     - ``tail_pct`` at every corner; the hit bench's tail cases come with the
       discriminator.
   * - P1
     - With the pole-zero cell the peaking time at ss_hot read 25.17 ns, because
       cancelling the decay removes the droop that shortened the pulse.
     - serious
     - The trim unit rose from a ninth of 1.2 uA to 0.185 uA (IFS 2.96 uA at code 8),
       which shortens tau_d and costs about 8% of gain.
     - ``peaking_time`` at every corner.
   * - P2
     - The cell does not mend D4. Cc and Cb block DC, so OUT's mean is pinned, and
       24,000 e hits at 4 MHz moved the baseline by -9.7 mV at tt (scratch deck of the
       review, first cut of the cell).
     - serious for the binary path
     - None in this design. A DC-coupled Mpz with its DC current returned through a
       matched path would let OUT's mean follow the preamplifier's.
     - Stands in signoff/pending (``pileup_baseline``).
   * - P3
     - With Cb of ten Cc the tail read 1.3 to 2.3% of the peak over the corners: the
       slow exponential carries the main lobe's area over Rpz Cb, which tuning Rpz
       cannot remove.
     - moderate
     - Cb of six 23 by 23 um units (6.4 pF) and a shorter Mpz. A Cb of 10.7 pF held the
       tail near 0.4% but the start-up then took 114 us at ff_hot, because OUT settles
       about five times Rpz (Cb + Cc) after the preamplifier.
     - ``tail_pct`` at every corner, and ``startup``.
   * - P4
     - The VSS step still read 2,837 to 3,325 e over the corners.
     - serious
     - See D1.
     - ``supply_rejection_vss``, in signoff/pending.
   * - P5
     - The rows and the tail bench were missing from the snapshot, the cell had no
       drawing or configuration, and its schematic did not count Cb's bottom plate on
       PRE_OUT.
     - moderate
     - Rows and bench added; a wire load of 60 fF on PRE_OUT stands for Cb's bottom
       plate until the cell is drawn.
     - ``tail_pct``; the drawing stands in signoff/pending (``column_layout``).
   * - P6
     - Mpz's isolated p-well sits on SUM over a deep n-well that can only go to VDD, and
       about 30 fF of junction would add a -4.1 mV kick to the VDD step at tt. Magic
       extracts no well junctions, so no simulated row sees it.
     - minor
     - None in the schematic. The drawing must keep that well small or give it a quiet
       supply.
     - The cell's drawing (``column_layout`` in signoff/pending).
   * - H1
     - A steady +154 nA into IN lowered a 24,000 e peak by 33% at ss_cold, as the fold
       cascode's drain-source voltage fell to 46 mV. The model misses it.
     - minor
     - None. The datasheet states it.
     - No bench.

Rows P1 to P6 come from one reviewer who had no part in the cell or the input cascode
and read the specification, the plan, the earlier reviews and a snapshot of the
channel, and ran the pulse, supply and loop benches at five corners, the start-up bench
at three corners, linearity at ss_cold and noise at tt and ff_hot, with scratch decks
for the tails and the 4 MHz train. These checks closed: the input cascode's headroom
(XM1 at least 0.27 V across against a Vdsat near 0.1 V, also with VDDI 0.1 V low),
the preamplifier's phase margin at 0 pF (59.6 to 61.2 degrees, about 6 degrees below
before), start-up with the cascode gate on A, ENC (1,062 e at tt), the replica headroom
of Mpz at ss_cold (0.43 V), and the power of the IPZ branches (about 5 uW).
