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
     - ``bench/blocks/follower_p1db.sp`` at four corners (run once, outside CI); the
       compression bench and the crossings run are not built yet and are listed in
       ``signoff/pending``
   * - R3
     - The follower's negative input conductance could beat the resonator's loss at code 0
       and make the stage oscillate near 2.46 GHz.
     - serious
     - 40 ohm gate stopper and 8.4 kohm gate bias in the follower, small R3. The least
       load-node conductance without the resonator is 0.99 mS or more at every corner.
     - loops bench prints ``g_load_min_ms``, held by the project row
       ``load_conductance`` and a goal of zero or more
   * - R4
     - The bond wires pull the series resonance to 2407 MHz, so the image lands on the
       skirt, and a model without the wires misses centre gain by up to 1 dB.
     - serious
     - The bench module has the wires and pads. The notch sits at 2407.2 MHz at tt
       (2404.5 at slow_hot, 2410.2 at the cold corners).
     - ac bench prints ``notch_mhz``; ``tests/test_bvd.py`` holds the notch at 2407.2 MHz;
       the model and its agreement row are not built yet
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
     - Trapezoidal rule and 150 steps per RF period in the RF transients. The start-up
       deck, which applies no tone, uses gear.
     - ``tests/test_bvd.py`` (module transient against its AC peak within 0.2 dB, at 300
       steps per period); tran bench prints ``tran_ac_error_db``, held under 0.3 dB by the
       project row ``tran_ac_agreement``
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
     - Not built yet. The rule (record the fundamental's amplitude and phase, size the
       cubic from the complex change) stands in the ``model_bench`` item of the pending
       list, with the extracted two-tone record.
     - none yet; ``make twotone`` records a transistor two-tone IIP3 at tt for comparison
       (-4.1 dBm on the schematic, run on 2026-12-20)
   * - S2
     - A follower linear to 70 mV per side gives an IIP3 near -20 dBm, and -23 dBm at
       slow_cold.
     - serious
     - The built follower holds 274 to 369 mV per side at 1 dB compression, about four
       times the plan's swing, at 0.6 mA. The whole transistor circuit reads an IIP3 of
       -4.1 dBm at tt with tones 400 kHz apart at -35 dBm, with the third-order products
       62 dB below the tones.
     - ``bench/blocks/follower_p1db.sp`` at four corners; ``make twotone`` at tt (run once on
       2026-12-20, outside CI; slow_cold was not run); the model's IIP3 row is open until
       the model is built
   * - S3
     - The planned Verilog-A model has no noise, so ``.noise`` on it reads an NF near 0 dB.
     - moderate
     - Not built yet. The rule (an input-referred white noise source from the noise bench
       at the same corner, its NF printed beside the transistors') stands in the
       ``verilog_a_model`` item of the pending list.
     - none yet
