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
and startup runs were made on the extracted core and the final bias cell. The stress record
under "Device voltages" comes from a later run of its own, which also covers fast_cold.
follower_p1db and bank_tune are block benches on the follower and bank schematics with
ideal bias, so the bias cell does not enter them.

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

The ``stress`` bench finds the largest in-band input at which every MOS of the core stays
within the kit's ratings, enabled. The kit's SG13G2 Process Specification (Rev. 1.2,
sections 2.1 to 2.3) heads its thin-oxide NMOS, PMOS and isolated NMOS tables with VGS of
at most 1.65 V at 125 C, and gives a drain breakdown (BVDSS) of at least 2.0 V for a 10 um
by 0.13 um NMOS. The bench holds the gate-source, gate-drain and gate-body voltage of each
device to 1.65 V and its drain-source voltage to 2.0 V, and the worst device at a step is
the one with the least margin to its own limit.

It reads all 44 MOS of the core's schematic: the input pair and cascodes, the CMFB
amplifier, the active inductors, trims and cross-coupled pair, the bank switches with
their inverters, and the followers and sinks. Before the transient the bench matches
that list against every MOS finger of the extracted netlist by its nets, both ways, and
stops if a device is left over on either side. The devices of ``lna_bias`` are not read.
Instead every bias line into the core must stay within 0.1 V of the rails, so no
difference inside the bias cell can exceed VDD + 0.2 V. The least distance of a line from
a rail is printed as ``bias_rail_v``.

The tone sits at the centre frequency of the centre code, from the same AC search as the
other benches. As in the ``compression`` bench, the resonator is replaced by its impedance
at that frequency, so a step of 1/40 of the RF period serves. One transient steps the
tone from -20 to 0 dBm of available power in 1 dB steps, 80 ns at the first level and 40
ns at each after it, with a 1 ns ramp between them. The largest magnitude of each terminal
difference is read over the last 10 ns of each step. The largest safe level is the step
below the first one at which a device passes its rating, and a step that the transient
did not reach is reported as not reached (``next_reached = 0``), never as safe. A tone of
L dBm peaks as two equal tones of L - 6.02 dBm each, so -14 dBm is the envelope peak of
two -20 dBm tones. ``drift_v`` is the change of the worst device's voltage from the 10 ns
before the window to the window itself.

We checked the timing once at fast_wcs, with the bench's code run outside signoff on the
header and netlist of that corner's run, with 150 ns at the first level and 100 ns at
each after it (2026-12-21, 43 CPU-minutes). There the worst voltage 30 to 40 ns after a
step lies 0.4 to 0.6 mV above its settled value from -16 to -13 dBm, 1.6 mV above it at
-10 dBm and at most 8 mV above it up to -2 dBm. At -1 and 0 dBm it lies 4 and 11 mV below,
where the CMFB output sits within 0.12 V of ground and the bias is still moving. The
same run read 1.6423 V on the off switches at -14 dBm, and the former single-level bench
(the real resonator, 150 steps a period, 320 ns) read 1.642 V at fast_wcs with its tone
of -13.98 dBm (``signoff sim bench/design.toml stress --corner fast_wcs --samples 0`` at
the parent commit, 2026-12-21, 15 CPU-minutes), so the resonator's equivalent changes
this figure by less than 1 mV.

The record below comes from ``signoff sim bench/design.toml stress --corner
fast_cold,fast_wcs --samples 0 -j 2``, then ``--corner fast_hot_low,sf`` and ``--corner
fs,slow_bcs``, on 2026-12-21, on the extracted core with the schematic bias cell. The
three runs took 32, 35 and 36 CPU-minutes for their two corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply
     - Largest safe level
     - Worst device there
     - Next step
     - Worst device there
     - Drift
   * - fast_cold
     - 1.32 V
     - -14 dBm
     - switch4 gate-drain, 1.638 V
     - -13 dBm
     - switch4 gate-drain, 1.666 V
     - 0.3 mV
   * - fast_wcs
     - 1.32 V
     - -14 dBm
     - switch4 gate-source, 1.643 V
     - -13 dBm
     - switch4 gate-drain, 1.671 V
     - 0.1 mV
   * - sf
     - 1.2 V
     - -9 dBm
     - switch4 gate-source, 1.647 V
     - -8 dBm
     - switch4 gate-source, 1.664 V
     - 0.9 mV
   * - fs
     - 1.2 V
     - -10 dBm
     - switch4 gate-source, 1.647 V
     - -9 dBm
     - switch4 gate-source, 1.669 V
     - 0.1 mV
   * - fast_hot_low
     - 1.08 V
     - 0 dBm
     - switch3 gate-source, 1.647 V
     - not reached
     -
     - 2.3 mV
   * - slow_bcs
     - 1.08 V
     - 0 dBm
     - switch4 gate-drain, 1.631 V
     - not reached
     -
     - 1.2 mV

The off bank switches limit at every corner. Their gate sits at 0 V while both ends of the
channel sit at VDD through the bias lines, so the gate oxide carries VDD plus the swing of
the load node. In the check run at fast_wcs that swing is 0.32 V at -14 dBm, 0.43 V at -10
dBm and 0.59 V at 0 dBm, and the next device is the follower, whose gate-body voltage is
1.34 V at -14 dBm and 1.58 V at 0 dBm. Every other device keeps more margin than the
follower up to 0 dBm. At fast_hot_low and slow_bcs no step failed, and the top step is 2.7
and 19 mV inside the rating. In the check run the 40 ns reading at 0 dBm lay 11 mV under
the settled value, so we read the fast_hot_low limit as about 0 dBm, not as a pass with
room.

A lower channel bias for the off switches
-----------------------------------------

Every 0.1 V taken off an off switch's channel bias buys 0.1 V of load-node swing, which at
fast_wcs is about 4 dB near -12 dBm and more above it, because the swing is compressing.
Reaching -10 dBm there needs the off level at 1.22 V or less, and 0 dBm needs 1.06 V or
less. Half of VDD would keep the switch off at the negative peak up to about 0.6 V of
swing (its gate-source voltage stays below zero) and leave the follower as the limit.

The simplest way inside ``lna_bank`` is a second rhigh line from each switch node to
ground, of the bias line's size, which puts an off channel at about half of VDD. We tried
that on the bench side, with those ten resistors added to the extracted core's switch nodes
and an AC run at code 0 (2026-12-21). The off channels sat at 0.53 V at 1.08 V, and the
top of the tuning range fell by 0.36 MHz at both corners tried, from 2453.49 to 2453.13 MHz
at fast_hot_low and from 2453.24 to 2452.88 MHz at slow_hot, against the 2452 MHz goal,
with 0.17 dB less gain at code 0. The corner headers were written in signoff's form for
this study, and the fast_hot_low one matched signoff's own. The divider also draws VDD over
about 200 kohm on each line whose bit is off, up to 66 uA at code 0 and 1.32 V, and it
keeps drawing that with the IP powered down, where the plan allows at most 1 uA in all,
because the bank has no power-down input. A bias that draws no current needs a line from
``lna_bias`` into the bank, which is a new port of the drawn core. Neither is a small
change, so the bank is unchanged and the enabled limit stays at -14 dBm.

Powered down
~~~~~~~~~~~~

The same staircase runs with ``en`` at 0 V through ``stress_off`` (``python3
bench/stress.py --state powered_down``), from -10 to +12 dBm in 1 dB steps, with the centre
code of the enabled search. The bench first checks on the lowest step that ``vcas`` sits
within 0.1 V of ground, so a state that did not power down fails. A bias line that left the
rails by more than 0.1 V would end the staircase as not reached, and none did below the
limits found (``bias_rail_v``). The run was ``signoff sim bench/design.toml stress_off
--corner fast_cold,fast_wcs,fs,sf,fast_hot_low,slow_bcs --samples 0 -j 6`` on 2026-12-21,
on the extracted core with the power-down switches of ``lna_bias``. It took 9143
CPU-seconds for the six corners on a shared machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest safe level
     - Limiting device there
     - Next step
   * - fast_cold
     - +7 dBm
     - follower, gate-drain 1.612 V
     - +8 dBm, 1.751 V
   * - fast_wcs
     - +7 dBm
     - follower, gate-drain 1.647 V
     - +8 dBm, 1.787 V
   * - fs
     - +7 dBm
     - follower, gate-drain 1.557 V
     - +8 dBm, 1.703 V
   * - sf
     - +8 dBm
     - follower, gate-drain 1.590 V
     - +9 dBm, 1.751 V
   * - fast_hot_low
     - +7 dBm
     - follower, gate-drain 1.545 V
     - +8 dBm, 1.674 V
   * - slow_bcs
     - +8 dBm
     - input device, gate-source 1.621 V
     - +9 dBm, 1.804 V

With the IP off the follower's drain sits at VDD through its drain resistor while its
AC-coupled gate follows the load node, so the follower's gate-drain oxide limits first at
most corners. At slow_bcs the input device's gate-source voltage, about 1.8 times the
source EMF with the pair off, comes first. At fast_wcs the margin at +7 dBm is only 3 mV,
within the 18 mV that the worst device still moved over the last steps (``drift_v``), so
+7 dBm is the limit there only to that accuracy. The sign-off corners tt, slow_cold and
slow_hot were not run powered down.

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
