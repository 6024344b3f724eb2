Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They
worked cases by hand and with small linear estimates and ran no transistor simulation. A
second reading of the plan and the specification found three more cases (S1 to S3), also
without simulation. The table keeps each finding, how the built circuit answers it, and the
test or run that now covers it. Figures are from ``signoff run signoff/baw_lna.toml`` on the
schematic of the first transistor cut, except in R1, R3 and R7, whose figures are from
``signoff sim`` at the four corners on the schematic after the load change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - Gain, noise and linearity assumed different input gm. With 8 mS of input gm and the
       PMOS load the NF reached 7.3 to 8.3 dB at slow_hot.
     - serious
     - Input pair at gm/ID 15 near 1.0 to 1.1 mA, active inductor at 0.16 mA. A 730 ohm
       resistor to VDD per side carries most of the pair current and is the load's loss,
       and a small degenerated PMOS trim, held near 90 uA by a servo in lna_bias, takes
       the rest, so there is no bleed. Gain 17.4 to 18.8 dB, NF 3.8 to 5.4 dB.
     - noise bench at every corner with each device group's share (``f_load_resistor``,
       ``f_trim`` and the others); ac bench at every corner
   * - R2
     - The follower had no headroom and compressed at 27 to 36 mV.
     - serious
     - Follower at 0.6 to 0.8 mA with a 450 ohm drain resistor and its body on its source
       in an isolated well. Its block bench reads an output 1 dB compression of 274 to
       369 mV peak per side, and the sink leaves saturation first, at 142 to 168 mV.
     - ``bench/blocks/follower_p1db.sp`` at four corners and the crossings (outside CI);
       the compression bench on the extracted core, which the model bench runs at every
       corner and which prints the follower's own 1 dB point and the levels at which the
       follower and the sink leave saturation
   * - R3
     - The follower's negative input conductance could beat the resonator's loss at code 0
       and make the stage oscillate near 2.46 GHz.
     - serious
     - 40 ohm gate stopper and 8.4 kohm gate bias in the follower, small R3. The least
       load-node conductance without the resonator, on the extracted core, is 0.96 mS at
       slow_cold and 1.17 to 1.21 mS at the other corners.
     - loops bench prints ``g_load_min_ms``, held by the project row
       ``load_conductance`` and a goal of zero or more
   * - R4
     - The bond wires pull the series resonance to 2407 MHz, so the image lands on the
       skirt, and a model without the wires misses centre gain by up to 1 dB.
     - serious
     - The bench module has the wires and pads, and so has the model's load node. With the
       resonator moved 3 MHz up for the drawn core, the notch sits at 2410.25 MHz at tt
       (2407.5 at slow_hot, 2413.25 at the cold corners, ac on the extracted core).
     - ac bench prints ``notch_mhz``; ``tests/test_bvd.py`` holds the notch at 2410.2 MHz;
       ``tests/test_model.py`` holds the model's wired resonator to the bench's network at
       27 C and 85 C; the model bench's ``gain_error_db`` under the ``model_agreement``
       row at every corner
   * - R5
     - A resistor's ``temp=`` does not set its noise temperature, so a 290 K source made
       that way misreads NF.
     - moderate
     - Noiseless source resistors and F from Nout, H and 4kT0 times 100 ohm.
     - ``tests/test_noise.py`` known-answer cases, and ``tests/cases/nf_pad.sp``, a matched
       6 dB pad whose NF equals its loss when simulated at 16.85 C
   * - R6
     - An ``.sp`` port is its z0 in the operating point too, and collapses the follower.
     - moderate
     - DC blocks in front of the four ports.
     - sparam bench prints ``follower_bias_error_pct``, held under 1 % by the project row
       ``follower_bias_match``
   * - R7
     - Read as the replica's VSG itself, the CMFB reference forces the active inductor to
       nine times its current and rails the CMFB.
     - moderate
     - ``vref`` is VDD less the VSG of a 1/6 replica at 25 uA. The active inductor carries
       154 to 166 uA at every corner, within 12 % of its replica.
     - ac bench prints ``i_ai_ua``, ``i_ai_error_pct``, ``i_trim_ua`` and ``cmc_v`` (project
       row ``active_inductor_current``); startup prints ``xcm_final_v`` and ``cmc_final_v``; loops prints
       ``cmc_headroom_v`` (project row ``cmfb_headroom``); the planted fault
       ``tests/faults/cmfb_inputs_swapped.patch`` is caught by ``active_inductor_current``
   * - R8
     - Gear integration reads a Q of 1000 several dB low in a transient.
     - moderate
     - Trapezoidal rule in the RF transients, at 120 steps per RF period in the tran bench
       (150 before the run-time cut). The start-up deck, which applies no tone, uses gear.
       The wake-up deck runs at a fixed 10 steps a period with its tone corrected for the
       rule's frequency shift, and compares the gain only with its own settled value.
     - ``tests/test_bvd.py`` (module transient against its AC peak within 0.2 dB, at 300
       steps per period); tran bench prints ``tran_ac_error_db``, held under 0.3 dB by the
       project row ``tran_ac_agreement``; wake-up bench prints ``wakeup_ac_error_db``, held
       under 0.1 dB by ``wakeup_ac_agreement``
   * - R9
     - Gain over the source EMF would read 6 dB low.
     - moderate
     - Gain is taken over the port voltage on the device side of the 50 ohm resistors.
     - ``tests/test_gain.py``, a matched 6 dB divider in numbers and in ngspice
   * - S1
     - The follower's cubic error sits near 90 degrees from its output, so a real cubic
       fitted to gain compression is about 20 times too small and the model's IIP3 can
       read up to 13 dB too good.
     - serious
     - The compression bench records the output fundamental's amplitude and phase at each
       level and sizes the model's cubic from the magnitude of the complex change of gain.
       On the extracted core the change stands 133 to 143 degrees from the fundamental
       (``compression`` at the four corners, 2026-12-21), and the gain-only fit reads 1.0
       to 1.7 dB better than the complex one, not 13 dB.
     - ``tests/test_compression.py`` (a cubic at 90 degrees, where the gain-only fit reads
       several dB too good) and ``tests/test_modelfit.py``; the model bench at every
       corner; the extracted two-tone record of ``make twotone`` beside the model
   * - S2
     - A follower linear to 70 mV per side gives an IIP3 near -20 dBm, and -23 dBm at
       slow_cold.
     - serious
     - The built follower holds 274 to 369 mV per side at 1 dB compression, about four
       times the plan's swing, at 0.6 mA. The extracted core reads a two-tone IIP3 of
       -1.6 dBm at tt (tones 400 kHz apart at -35 and -29 dBm, slope 3.1), and the model
       reads -1.9 dBm there and -0.5 to -5.5 dBm over the four corners.
     - ``bench/blocks/follower_p1db.sp`` at four corners; the model bench's ``iip3_dbm`` at
       every corner under the ``iip3`` row; ``make twotone`` at tt on the extracted core
       (run on 2026-12-21, outside CI; slow_cold was not run)
   * - S3
     - The planned Verilog-A model has no noise, so ``.noise`` on it reads an NF near 0 dB.
     - moderate
     - The model carries one white noise voltage per side in series with its input
       network, sized from the ``noise`` bench's NF at the same corner, so its NF at centre
       equals the transistors' by construction.
     - ``tests/test_model.py`` (NF against the closed form); the model bench prints
       ``nf_model_db`` beside ``nf_db`` at every corner

Review of the first transistor cut
----------------------------------

The first cut was then read as at a design review, with runs of ``ac`` at tt and ``noise``
at slow_hot. Its findings were about what the drawn core would do to the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - C1
     - The tuning range sat low. At slow_hot the top was 2450.6 MHz on the schematic, and
       20 fF of drawn wiring per load node would take it under 2450 MHz.
     - serious
     - The load change took the 80 um bleed off the load nodes, but the drawn core still
       carries 63 fF of wiring per load node, and the extracted top at slow_hot read
       2450.2 MHz. The resonator's series resonance is now 3 MHz higher (2422.5 MHz at
       27 C, L1 239.8 nH), which is part of the resonator that the IP expects. On the
       extracted core the range is 2434.8 to 2453.3 MHz at slow_hot and 2443.2 to
       2459.9 MHz at fast_cold, so 2450 MHz lies 3.2 MHz or more inside each end.
     - project goals on ``tuning_high`` (at least 2452 MHz) and ``tuning_low`` (at most
       2448 MHz); ``ac`` on the extracted core at every corner; ``tests/test_bvd.py`` holds
       the new resonances
   * - C2
     - NF was 7.0 dB at slow_hot, the bleed alone 1.38 of the noise factor.
     - serious
     - Load resistors to VDD carry most of the pair current and set the load's loss, and a
       degenerated CMFB trim carries about 90 uA, held there by a servo in the bias cell.
       The follower's gate stopper is 40 ohm. NF on the extracted core is 4.0 to 5.8 dB at
       the same supply power, the stretch row is met at every corner, and the binding row
       keeps 1.7 dB. The change had two independent reviews (L1 to L7 below).
     - ``noise`` at every corner with the group shares; project goal on
       ``noise_figure`` (at most 6 dB)
   * - C3
     - The follower's operating point relied on a ``.nodeset`` in its cell, which the
       extracted netlist drops.
     - moderate
     - No ``.nodeset`` anywhere, and the follower's body is on the substrate, which removes
       the isolated-well diodes that caused the false start. The follower runs at 504 to
       670 uA on the extracted core.
     - project row ``follower_current`` (400 to 850 uA), read by ``ac`` from a bench copy of
       the follower's drain resistor at every corner; a state with the output below ground
       was not reproduced, so that the range rejects it is argued, not shown
   * - C4
     - Magic cannot extract the follower's isolated well, so the drawn core would get no
       simulated netlist.
     - serious
     - A trial cell of one follower finger in an isolbox was refused by ``signoff extract``,
       and its LVS refused the isolbox in the schematic. The follower and its bias replica
       now have their body on the substrate. The 1.3 dB of gain that the body effect cost
       is won back by a 20 kohm active-inductor gate resistor and a small cross-coupled
       pair; gain on the extracted core is 17.1 to 17.9 dB.
     - ``signoff run signoff/lna_core.toml`` (drc, lvs, pex, ``core_gain``); design note
       "Follower in an isolated well"
   * - C5
     - A two-tone IIP3 at one level cannot show the third-order slope.
     - minor
     - The two-tone bench runs two levels 6 dB apart and prints the slope of the
       third-order products. On the extracted core at tt it read an IIP3 of -1.59 dBm at
       -35 dBm a tone and -1.92 dBm at -29 dBm, with the products rising 3.11 dB per dB
       (``make twotone``, 2026-12-21). The model bench runs the same two levels on the
       model at every corner and prints the slope as ``im3_slope``.
     - ``make twotone`` (outside CI, tt only); ``model`` at every corner
   * - C6
     - ``tools/ngrun.py`` kept its own corner table beside ``signoff sim``.
     - moderate
     - Block benches, the gm/ID tables, the crossings and the two-tone record run through
       ``signoff sim`` on ``bench/design.toml``, which includes the sign-off configuration
       and adds the crossing corners. ``tools/ngrun.py`` and ``tools/bench_here.py`` are gone.
     - ``make gmid`` (in CI), ``make crossings``, ``make twotone``
   * - C7
     - No bench printed device voltages, so an off bank switch near the oxide rating could
       pass unseen.
     - minor
     - The ``stress`` bench steps one tone at centre from -20 to 0 dBm and holds every MOS
       of the core to the kit's ratings (gate differences to 1.65 V, drain-source to
       2.0 V), and prints the largest level at which all of them stay inside. The record is
       in ``doc/crossings.rst``.
     - ``make crossings``; ``stress`` at fast_cold
   * - C8
     - Supply power was 4.75 mW at tt against a budget near 4 mW.
     - minor
     - The follower is 50 um at about 0.6 mA, and the trim servo trims the pair current.
       Supply power is 4.46 mW at tt.
     - ``power`` at tt; project goal on ``supply_power`` (at most 4.8 mW)

Review of the load change
-------------------------

The load change of C2 was reviewed twice by reviewers who had no part in it. The first
review read the proposal (resistors to VDD and a small CMFB trim) and ran small operating
points. The second read the load as built, with the trim servo, the cross-coupled pair and
the smaller CMFB capacitor, and ran operating points, sweeps and short transients. Figures
in the failing cases are theirs, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - L1
     - With the pair current set by its replica alone, the trim's current crossed zero at
       ss, bcs passives, -40 C and 1.08 V, where the CMFB output railed and the active
       inductor fell to 92 uA. VSG runs from 0.45 to 0.65 V over the corners while the pair
       current moves the other way.
     - serious
     - An integrating servo in the bias cell compares a copy of one trim with a reference
       and sets the pair current, so the trims sit at 88 to 93 uA at every corner and both
       extreme crossings. The set point is now 75 uA (74 to 78 uA), which keeps the trim
       0.11 V above saturation at ff, 85 C, 1.08 V.
     - project rows ``trim_current`` (at least 50 uA) and ``trim_saturation`` (at least
       0.1 V); ``ac`` at ``slow_bcs`` in the crossings
   * - L2
     - A load sized to survive L1 gave NF 6.36 dB at slow_hot, missing the stretch row.
     - moderate
     - With the servo the trim stays small at every corner, and its 0.8 kohm degeneration
       halves its noise. NF is 5.8 dB at slow_hot on the extracted core.
     - ``noise`` at every corner, ``f_trim`` share
   * - L3
     - The load change alone would not close the tuning range.
     - moderate
     - See C1: the resonator is 3 MHz higher.
     - as C1
   * - L4
     - The CMFB loop gain falls with the trim's small gm, and the active inductor at
       slow_cold was 9 % off its set current.
     - minor
     - With the servo and the CMFB amplifier together the active inductor is within 12 % of
       its replica at the four corners. The CMFB capacitor is 0.3 pF, and the loop keeps
       67 degrees or more.
     - project row ``active_inductor_match`` (within 15 %); ``loops`` at every corner
   * - L5
     - At ss, bcs passives, -40 C and 1.08 V the servo raises the pair current to
       1.28 mA, and the input device has 0.123 V across it against a saturation voltage of
       0.146 V, because the cascode gate comes from a diode at a fixed current.
     - moderate
     - The cascode gate is now a stack of three small diodes fed by a quarter of the
       replica's source less an eighth of the servo sink, so it rises where the pair needs
       room. The input device keeps 0.020 V at ``slow_bcs`` and 0.006 V or more in 30
       mismatch samples there. Design note "Input device out of saturation at ss, bcs,
       -40 C, 1.08 V".
     - ``ac`` prints ``input_vds_margin_v``; ``ac`` at ``slow_bcs`` in the crossings
   * - L6
     - Under mismatch at ss, bcs passives, -40 C and 1.08 V the active inductor ran 129 to
       205 uA against 150 uA, mostly from the pair's own per-side mismatch, of which the
       active inductor takes 0.64 in the differential mode.
     - moderate
     - Not fixed. The ``active_inductor_match`` row is held at the four corners only, now
       on the worse side. Over 30 samples at ``slow_bcs`` the worse active inductor runs
       -6.5 to +25.0 % from its replica (ac on the extracted core and bias cell,
       2026-12-22), while gain (17.06 to 17.21 dB) and rejection (22.5 to 22.6 dB) hold.
       Three attempts are recorded in the design note "Active inductor under mismatch at
       ss, bcs, -40 C, 1.08 V", and the case stands in ``signoff/pending``.
     - ``gain_mismatch`` and ``rejection_mismatch`` rows at tt
   * - L7
     - The least load-node conductance read 0.88 mS at slow_cold and 0.72 mS at ff, wcs
       passives, -40 C and 1.32 V, lower than the design note said, though positive.
     - minor
     - The design note gives the extracted figures, and the crossings run ``loops`` at
       ``fast_wcs``.
     - project row ``load_conductance`` and its goal; ``make crossings``

Review of the plan for power-down, the whole IP drawn and a gain step
---------------------------------------------------------------------

The plan's later section added a power-down state, the whole IP as one drawn macro, a
low-gain state and a table of the centre code over temperature. It was reviewed by one
reviewer who had no part in it and read it against the built cells, with small operating
points and a linear fit of the load. The failing cases and figures are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - F1
     - A low-gain NMOS switch at the load common mode has only 0.45 to 0.65 V of gate
       drive. Holding an 8 to 12 dB step over the corners takes about 100 um, which puts
       about 50 fF on each load node in high gain and pulls the top of the range at
       slow_hot to about 2451.5 MHz, under the 2452 MHz goal.
     - serious
     - No gain step is built. A future step must act at the input pair or ahead of it,
       with S11 held, and will get a plan and a review of its own.
     - none; nothing was built
   * - F2
     - At -10 dBm the pair's mean current rises by 0.6 to 0.8 mA per side, which the
       90 uA trims cannot supply, so the load common mode falls past the cascode's margin
       at the slow corners in either gain state. A load shunt cannot move compression
       from about -15 dBm.
     - serious
     - As F1, no gain step is built.
     - none; the compression bench's levels at which the follower and the sink leave
       saturation (``model`` at every corner) show where the enabled IP limits
   * - F3
     - At the image the resonator dominates the load, so a load shunt lowers rejection by
       about the size of the step (13.5, 11.5 and 9.6 dB at tt for steps of 8, 10 and
       12 dB).
     - serious
     - As F1, no gain step is built.
     - none; nothing was built
   * - F4
     - A flat extraction of ``lna_top`` joins ``cmc_o`` to ``cmc_i`` and each ``fb_o`` to
       its ``fb_i``, so the loops bench would have no place for its Tian probes.
     - serious
     - ``signoff/baw_lna.toml`` keeps ``lna_core`` and ``lna_bias`` as its leaves, both
       drawn and simulated on their own extractions, which ``cells/lna_top.spice`` joins in
       every bench, so the loops bench breaks the loops at the core's pin pairs. The macro
       has its own configuration, ``signoff/lna_top.toml``, whose flat extraction carries
       the locked ``top_gain`` and the project rows on the wiring that the macro adds to
       the load nodes (at most 10 fF each) and to ``cmc`` (at most 50 fF).
     - ``loops`` at every corner in ``signoff run signoff/baw_lna.toml``; ``top_gain``,
       ``load_wiring_p``, ``load_wiring_n`` and ``cmfb_wiring`` in ``signoff run
       signoff/lna_top.toml``, both in ``.ci/run``
   * - F5
     - The stress record read 1.644 V on an off bank switch at fast_wcs with two -20 dBm
       tones, against the kit's 1.65 V rating, and a -10 dBm input would give about 1.7 V.
     - serious
     - The ``stress`` bench now steps the input level and finds the largest at which every
       MOS of the core stays within the kit's ratings. Enabled that is -14 dBm at fast_cold
       and fast_wcs (the off bank switches), and powered down +7 dBm (the followers'
       gate-drain oxide). Both are in the datasheet. A lower channel bias for the off
       switches was studied and not built, because a divider draws up to 66 uA, also in
       power-down, and a bias without current needs a new line into the drawn core
       (design note "Largest enabled input at the off bank switches").
     - ``stress`` and ``stress_off`` at fast_cold and the five crossings, outside CI
       (``doc/crossings.rst``)
