Crossings
=========

The four sign-off corners pair slow transistors with a low supply and wcs passives, and fast
transistors with a high supply and bcs passives. The crossings below take the other
combinations that the specification's ranges allow, and each block's shortest bench runs
there once, outside CI. They are corners of ``bench/design.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - sf
     - sf
     - 1.2 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.2 V
     - 27 C
     - typical
   * - slow_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

The record below comes from ``make crossings`` run on 2026-12-21 (the benches ac, noise,
loops, startup, stress, follower_p1db and bank_tune through ``signoff sim bench/design.toml
BENCH --corner fast_hot_low,sf,fs,slow_bcs,fast_wcs --samples 0``). The ac, noise, loops
and startup runs were made on the extracted core and the final bias cell. The stress run
was made on the extracted core with the bias cell as it stood before its cascode gate was
changed to follow the trim servo, and it also covers fast_cold. follower_p1db and
bank_tune are block benches on the follower and bank schematics with ideal bias, so the
bias cell does not enter them.

Rows at the crossings
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - sf
     - fs
     - slow_bcs
     - fast_wcs
   * - gain (dB)
     - at least 15
     - 17.14
     - 17.62
     - 17.73
     - 17.14
     - 17.39
   * - NF (dB)
     - at most 7.5
     - 5.95
     - 4.97
     - 4.82
     - 3.79
     - 4.47
   * - rejection (dB)
     - at least 12
     - 19.9
     - 21.4
     - 21.4
     - 22.5
     - 23.6
   * - tuning range (MHz)
     - at least 11
     - 17.5
     - 17.6
     - 17.6
     - 16.4
     - 19.0
   * - tuning ends (MHz)
     - 2450 inside
     - 2436.0 to 2453.5
     - 2438.8 to 2456.4
     - 2438.7 to 2456.3
     - 2443.1 to 2459.4
     - 2440.7 to 2459.7
   * - CMFB phase margin (deg)
     - at least 45
     - 70.3
     - 72.6
     - 74.3
     - 77.0
     - 81.1
   * - follower phase margin (deg)
     - at least 45
     - 93.9
     - 90.2
     - 89.9
     - 99.8
     - 76.6
   * - least load-node conductance (mS)
     - at least 0
     - 1.34
     - 1.18
     - 1.20
     - 1.40
     - 0.78
   * - start-up (ns)
     - at most 500
     - 242
     - 243
     - 246
     - 244
     - 253
   * - trim current (uA)
     - at least 50
     - 92.0
     - 90.2
     - 92.7
     - 88.6
     - 93.6
   * - trim above saturation (V)
     - at least 0.1
     - **0.082**
     - 0.179
     - 0.240
     - 0.353
     - 0.200
   * - active inductor against its replica (%)
     - within 15
     - -2.3
     - -2.5
     - -1.6
     - 10.4
     - -10.7
   * - follower current (uA)
     - 400 to 850
     - 628
     - 589
     - 609
     - 489
     - 697
   * - input device above saturation (V)
     - none
     - 0.039
     - 0.050
     - 0.034
     - 0.020
     - 0.065

Every row holds at every crossing but one project row. At fast_hot_low the CMFB trim keeps
82 mV between its source-drain voltage and its saturation voltage, against the 0.1 V that
``trim_saturation`` asks at the sign-off corners. The trim still works there (it carries
92 uA and the active inductor is within 2.3 % of its replica), but the case is listed in
``signoff/pending`` until the trim or its degeneration is resized. NF at fast_hot_low is
5.95 dB, just inside the 6 dB stretch row.

The trim servo was then set to 75 uA in place of 90 uA (design note "Trim saturation at
ff, 85 C, 1.08 V"), and ``ac`` was run again at the crossings (``signoff sim
bench/design.toml ac --samples 0`` with ``--corner fast_hot_low,slow_bcs`` and then
``--corner sf,fs,fast_wcs``, 2026-12-21). The trim now keeps 0.111 V above saturation at fast_hot_low, and every row
of the ac bench holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - sf
     - fs
     - slow_bcs
     - fast_wcs
   * - trim current (uA)
     - at least 50
     - 77.1
     - 74.1
     - 77.2
     - 72.1
     - 77.8
   * - trim above saturation (V)
     - at least 0.1
     - 0.111
     - 0.210
     - 0.269
     - 0.381
     - 0.230
   * - active inductor against its replica (%)
     - within 15
     - -4.4
     - -4.6
     - -3.7
     - 7.7
     - -12.6
   * - gain (dB)
     - at least 15
     - 17.10
     - 17.58
     - 17.69
     - 17.12
     - 17.33

Device voltages
---------------

The ``stress`` bench applies one tone at centre whose peak equals that of two tones of
-20 dBm (the specification's IIP3 figure), so -14 dBm available, and reads the largest
magnitude of each terminal difference over the last 20 ns of a 320 ns transient. The
kit's SG13G2 Process Specification (Rev. 1.2, sections 2.1 to 2.3) heads its thin-oxide
NMOS and PMOS tables with VGS of at most 1.65 V at 125 C, and gives a drain breakdown of
at least 2.0 V for a 10 um by 0.13 um NMOS.

.. list-table::
   :header-rows: 1

   * - Device and voltage (V)
     - fast_hot_low
     - sf
     - fs
     - slow_bcs
     - fast_wcs
     - fast_cold
   * - bank switch, gate-source
     - 1.377
     - 1.526
     - 1.538
     - 1.377
     - 1.644
     - 1.637
   * - bank switch, gate-drain
     - 1.377
     - 1.525
     - 1.538
     - 1.378
     - 1.644
     - 1.638
   * - bank switch, drain-source
     - 0.591
     - 0.647
     - 0.672
     - 0.591
     - 0.644
     - 0.632
   * - follower, gate-source
     - 0.587
     - 0.687
     - 0.639
     - 0.716
     - 0.648
     - 0.632
   * - follower, drain-source
     - 0.779
     - 0.955
     - 0.951
     - 0.943
     - 0.921
     - 1.060
   * - sink, gate-source
     - 0.581
     - 0.697
     - 0.645
     - 0.734
     - 0.652
     - 0.646
   * - sink, drain-source
     - 0.608
     - 0.653
     - 0.667
     - 0.567
     - 0.712
     - 0.653

Every device stays under the rating. The off bank switches come closest: their gate sits
at 0 V while both plates of the switch sit at VDD through the bias lines, so the gate
oxide carries VDD plus the load-node swing. At 1.32 V that is 1.644 V at fast_wcs and
1.638 V at fast_cold, 6 to 12 mV under 1.65 V at the largest test level. The followers
and sinks stay under 1.1 V.

Block benches
-------------

The follower alone (``follower_p1db``, tone on the load nodes through 10 ohm, ideal bias
set for 0.6 mA and a 0.35 V output) leaves saturation in the follower device at 208 to
369 mV of output per side and in the sink at 137 to 172 mV. Its output 1 dB compression
is 336 mV at fast_hot_low and 366 mV at slow_bcs, and at sf, fs and fast_wcs it is not
reached within the deck's sweep (up to 0.5 V peak on each load node), so the deck prints
no figure there.

The bank alone (``bank_tune``, on the resonator module with a fixed 150 fF per node and a
1.6 kohm shunt) spans 19.1 to 21.8 MHz at the crossings, with its step at most 0.67 LSB
from the mean. These figures describe the bank, not the LNA's tuning range, which the ac
rows above give.
