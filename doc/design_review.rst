Design review
=============

The Incora architecture was reviewed before any design work by reviewers who had
no part in it and who worked concrete cases by hand. Each finding below was shown
with a failing case, and the architecture was changed for it. The last column names the run
that covers the case today, or says that the part is not built yet. A second
reading of the architecture and the specification added cases 12 to 14. A
review of the first cut, with its rails, per-cycle envelope and supply current
by block measured in transient runs, added cases 15 to 18, and a review of the
push-pull follower output stage before it was built added cases 19 to 25.
A review of the MOS-unit trim arrays, which replaced the plan's MIM units, and of
the delayed sign path, given only the requirements and the plan of the change,
added cases 26 to 30 from its own small simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trimming every chain to 50 % duty by moving one edge shifts each pulse
       centre by half the move, so a 52/48 LO ends with the two polarities of a
       branch 8.3 ps apart (about 1.1 dB of ripple).
     - high
     - Only I+ and Q+ are trimmed to 50 % duty. The skew code places Q+ against
       I+, and the I- and Q- codes place their centres against the other
       branch through the XOR, whose high time is twice the centre spacing.
     - Not built yet: the calibration sequence and the 52/48 LO envelope run
       are on the pending list.
   * - 2
     - The first ripple allocation added up to 1.07 dB in the quadrant where I
       and Q are both negative.
     - high
     - 1.4 ps skew, 1.4 ps between polarities, 1.5 ps switch-node timing,
       0.2 dB gain and 0.2 dB tracking, about 0.85 dB worst case.
     - The envelope bench prints the envelope at the four 45 degree points and
       on the axes.
   * - 3
     - Five bits cannot give the planned range and step at every corner,
       because the MIM unit moves 30 % from ss to ff.
     - medium
     - Ranges are stated at ff with low capacitors, steps at ss with high
       capacitors.
     - Bench ``trim_span`` at ff_85C_1v89 (span) and ss_m40C_1v71 (step).
   * - 4
     - An 11 mA driver budget was below the charge of its own 2 pF gate load.
     - high
     - Switch gate load at most 1.4 pF, minimum high-side pfet, 10 mA a branch.
     - The envelope bench prints the supply current split into drivers,
       followers and LO inputs beside the efficiency.
   * - 5
     - In power-down with ``mag`` at full scale, the follower's PMOS stage
       conducts about 1.25 mA into the clamp on M2's gate.
     - high
     - The PMOS stage is opened in power-down as well.
     - Bench ``powerdown`` with ``mag`` at the top of its range and at zero and
       the rails starting at 0.7 V.
   * - 6
     - With the LO running in power-down, the LO buffers kept toggling the
       chains and trim arrays (at least 180 uA at ff, 85 C).
     - high
     - ``pd`` gates every LO buffer at its first stage.
     - Benches ``powerdown`` and ``wake`` run the four LO phases through power-down.
   * - 7
     - At 45 degrees the two bridge ends see 10 - j10 and 10 + j10 ohm and
       commutate about 8 ps apart, which calibration with the rails at ground
       cannot see.
     - high
     - Least non-overlap that stops shoot-through, at most 0.75 pF on the
       switch node, fast pre-driver edges, 1.5 ps in the ripple budget.
     - Bench ``half_bridge_load`` prints the phase of the switch-node
       fundamental and of its source crossing for the three loads at rails of
       0.2, 0.5 and 0.7 V (row ``bridge_timing``).
   * - 8
     - With the drawn I core against a schematic Q branch, extraction adds up
       to 13 ps to I that a model characterised on schematics never sees.
     - high
     - The model is characterised on the netlists that the transient
       simulates, and the Q branch takes its wire loads from the extraction.
     - Not built yet: the model and the drawn core are on the pending list.
   * - 9
     - The wake run and 30 whole-circuit duty samples were not budgeted in
       CPU time.
     - medium
     - The wake record stops at 80 ns and a wake-up that has not settled
       within it fails the bench, duty samples run on one chain and the
       detector, and every whole-circuit bench prints its CPU seconds.
     - Figure ``cpu_s`` of benches ``envelope``, ``wake`` and ``powerdown``.
   * - 10
     - Two equal RC sections in a ladder have a slow pole at 2.6 RC, and a full
       MSB step needs about 9.5 RC.
     - medium
     - The second section is at ten times the impedance of the first.
     - Bench ``detector_settle`` prints the settling time to half an LSB.
   * - 11
     - At ss, -40 C and 1.71 V the body effect leaves M1 almost no overdrive if
       ``mag`` must stay below VDDA - 0.3 V.
     - medium
     - ``mag`` may reach VDDA - 0.2 V and M1 sits in its own p-well with its
       body on its source.
     - The envelope bench prints the ``mag`` input that full scale took.
   * - 12
     - With Q lagging I, raising the I- code widens the XOR on (I-, Q+) and
       raising the Q- code narrows the XOR on (I+, Q-). Inverting the
       comparator on both mixed pairs runs the I- search to an end code, and a
       model that follows the same rule would hide it.
     - high
     - The comparator sense is inverted on (I+, Q-) only. A transistor bench of
       the chains, XOR and detector checks the decision of each of the five
       searches with its code at both ends.
     - Bench ``search_decisions`` (row ``search_mixed_sense``) shows the I-
       and Q- decisions moving in opposite senses at tt and ff. The
       calibration sequence is not built yet.
   * - 13
     - The plan corrected ``mag`` for each corner's VGS in the testbench, which
       a transceiver cannot do. A VGS 0.15 V off at ss gives 1 dB of ripple
       and 2 to 3 dB less output while both rows pass.
     - high
     - Each follower brings out ``mag_ref``, the VGS of an M1 replica at M1's
       current with its source at ground. The testbenches drive ``mag`` as
       ``mag_ref`` plus the magnitude, with no measured correction.
     - Bench ``follower_dc`` prints the rail against ``mag - mag_ref``; the
       envelope bench prints the peak and least root sum of squares of the rails.
   * - 14
     - A wake bench that takes the final value from the end of a 250 ns record
       passes a wake-up with a 90 ns time constant, which misses 200 ns.
     - medium
     - The final value comes from a separate run that starts powered up with
       the same codes and inputs, and the envelope must stay within 0.5 dB of
       it for the last 20 ns of the record.
     - Bench ``wake``, and the meter test that shows the record-end value
       hiding a slow wake-up.
   * - 15
     - The follower sources only, and its rails lag the magnitude by about 5 ns
       at tt. A sign flips while its rail is still 0.225 V, and the per-cycle
       rail RSS moves 0.67 to 0.76 V, so the envelope ripple stays above 1 dB
       after any trim.
     - high
     - Push-pull output inside the compensated loop with its output device
       biased near zero, and no more rail decoupling than the carrier ripple
       needs.
     - The envelope bench prints ``rail_rss_pp_db`` and ``rail_at_flip_v`` at
       every corner (rows ``rail_tracking`` and ``rail_at_flip``); bench
       ``stability`` has sinking cases.
   * - 16
     - By block at tt, vdda carried 21.5 mA in the half bridges, 6.8 in the
       chains, 6.1 in the LO buffers and 0.6 in the detectors, and the followers
       12.6. Efficiency was 2.94 % at tt and 2.39 % at ff.
     - high
     - A current budget for each block group, detectors, taps and XOR running
       only while ``cal`` is high, and 3.4 % on the schematic at every corner.
     - The top level has a supply pin for each block group, and the envelope
       bench prints each group's current at mid codes and, as bench
       ``envelope_codes31``, with the chain codes at 31.
   * - 17
     - Mid code sat at 45 % duty at every corner, so the I+ and Q+ searches
       peg at code 31 and the I- and Q- searches follow them. At ss the chain
       stopped toggling at code 31.
     - high
     - Mid code within 50 +- 1 % at the half-bridge tap at every corner and a
       carrier at every code.
     - Bench ``trim_span`` at every corner, measured at the tap; bench
       ``search_decisions`` with each code at 0 and 31.
   * - 18
     - The skew step was 3.3 ps at ss, and the bench averaged the rising and
       falling edges where the chains time from the falling one.
     - medium
     - The step is measured on the falling edge, and the range is set from the
       LO's I/Q skew, mismatch and the extraction asymmetry.
     - Bench ``trim_span`` prints the skew step at ss and the span at ff.
   * - 19
     - A sink mirrored from a low-current replica of M2 turns on against M2
       at ff, 85 C with a 0.7 V rail, because the replica's diode load sits
       below the rail and the replica conducts backwards (4.7 to 10 mA).
     - high
     - No replica drain is allowed below the rail, and the sink is held off
       while M2 carries more than its minimum current.
     - Bench ``follower_dc`` prints the sink current against the rail at ff.
   * - 20
     - A sink path biased at a few uA puts a pole at 9 to 12 MHz, so the
       phase margin falls to 17 degrees sinking with M2 at half its minimum
       current and to -30 degrees at a tenth.
     - high
     - The sink is driven by a class AB control biased at 50 uA or more, with
       its pole above three times the unity-gain frequency.
     - Bench ``stability`` with 5 and 10 mA of net sink current at 0.35 and
       0.7 V and a rail near zero under reverse current.
   * - 21
     - The same few-uA path needs about 100 ns to bring the sink gate up,
       where a rail falling at 44 mV/ns leaves 2.3 ns.
     - high
     - The sink keeps a standing minimum current.
     - The envelope bench's ``rail_at_flip_v``.
   * - 22
     - A 1/100 replica of M2 at another drain voltage carries 1/118 to 1/774
       of M2's current, so the minimum current spreads three to four times.
     - medium
     - Cascode the replica to M2's drain voltage, or state the spread.
     - Bench ``follower_dc`` prints M2 and sink current against the rail.
   * - 23
     - The follower's current budget counted 80 uA for a PMOS stage whose
       pull-down takes 320 uA, and left out the standing current of the
       output stage.
     - medium
     - The follower current is budgeted per branch, standing current
       included, within 11 mA for both at full scale.
     - The envelope bench's ``idd_follower_ma`` (row ``follower_current``).
   * - 24
     - A diode-connected ``mag_ref`` replica has its drain at 0.5 to 0.6 V
       where M1's drain sits at 1.1 to 1.4 V, which alone moves its VGS by
       4.5 to 5 mV.
     - medium
     - The replica's drain is held at the voltage of M1's drain.
     - Bench ``follower_dc`` prints ``mag_ref_error_mv`` at every corner.
   * - 25
     - A rail held within 0.1 V of its zero at 44 mV/ns needs a loop
       unity-gain frequency of at least 70 MHz at ss with high capacitance,
       where the plan asked for 80 MHz of closed-loop bandwidth.
     - low
     - The target is a unity-gain frequency of at least 70 MHz, or a sign
       path delayed to the rail's minimum.
     - Bench ``stability`` prints the unity-gain frequency of every case.
   * - 26
     - The duty trim's span and step were set at the specification's three
       corners, but the discharge current's temperature dependence sets both
       worst cases: the upward span is 4.73 % of the period at fast, -40 C and
       1.89 V (5.49 % at ff, 85 C), and the largest step is 2.37 ps at slow,
       85 C and 1.71 V (1.93 ps at ss, -40 C), in the review's own sizing.
     - medium
     - None in the chain yet. Those two points are not among the corners or
       the crossings that the project runs, so both stand on the pending list.
     - Not covered. Bench ``trim_span`` runs at the three corners and at the
       crossings of ``make crossings``.
   * - 27
     - The chain array's clear plates are held by one weak pfet per group,
       not one per unit, so a larger group's plate is held less firmly and
       the step at each major carry grows: 2.37 ps from code 15 to 16 against
       a mean of 2.01 ps at slow, 85 C and 1.71 V.
     - medium
     - The hold pfets scale with their group, as the LO buffer's plate
       restores already do.
     - Bench ``trim_span`` (``chain_step`` at ss, ``chain_monotonic``).
   * - 28
     - The skew trim's range at fast, -40 C and 1.89 V is about 0.8 of its
       range at ff, 85 C, and with the I buffer at mid code the Q code
       reaches only half of it on each side. Five bits with a 1.6 ps step
       at ss reach at most about 14.5 ps a side at fast and cold.
     - medium
     - The row reads the whole span at ff, 85 C (36.1 ps). Whether a reach
       on each side meets the LO skew, mismatch and layout asymmetry is an
       open item until the drawn core gives the asymmetry, see the note on
       the skew range.
     - Bench ``skew_span`` (``skew_range`` at ff). The reach at fast and cold
       is not run and stands on the pending list.
   * - 29
     - The recharge pfet and the discharge gate's driver set the span but
       the plan gives no size for them. A 4 um recharge pfet leaves the node
       at 1.68 V at code 31 and cuts the upward span to 3.45 %.
     - low
     - The chain's recharge and discharge devices are sized, and bench
       ``trim_span`` shows a carrier and a monotonic duty at every code.
     - Bench ``trim_span`` (``chain_toggles``, ``chain_monotonic``,
       ``chain_range``).
   * - 30
     - A sign path delayed by an RC to the rail's minimum spreads from 1.43
       to 3.03 ns over the corners for 2.0 ns at tt, about 57 mV of rail at
       44 mV/ns. The follower's own lag spread must fit in what is left of
       the 0.1 V at a flip.
     - low
     - The RC delay was built and not kept. Its delay grew at ss while the
       rail's lag shrank, and the flip's place in the carrier cycle moved
       the ripple as much as the rail did, so the untrimmed ripple rose to
       0.91 to 1.11 dB at ss (failure note on the sign delay from an RC).
     - The envelope bench's ``rail_at_flip_v`` and ``ripple_untrimmed_db``,
       with the sign taken straight from the pin.
   * - 31
     - Powered up with the LO stopped, the unloaded rail rang near 300 MHz
       at ss, because the conducting sink peaked the rail's response.
     - high
     - 0.2 pF across the sink cascode, 1.6 kohm nulling resistor.
     - Benches ``stability`` (idle cases) and ``idle``.
