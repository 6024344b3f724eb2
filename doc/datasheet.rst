BAW-loaded 2.45 GHz LNA on SG13G2
==================================

This is a fully differential low-noise amplifier for the receive path of a 2.4 GHz
sensor-node radio, built on 1.2 V sg13_lv devices of IHP SG13G2. An off-chip BAW resonator
sits across the two load nodes. Its capacitively pulled parallel resonance makes the
passband (7.5 MHz between the 3 dB points at the centre code at tt), and its low impedance
below that, towards the series resonance that the bond wires pull to about 2410 MHz,
rejects the image 21.4 MHz below the channel before the mixer. A 5-bit cap_cmim bank on
static code pins tunes the passband over about 17 MHz, and a feedback source follower per
side drives the mixer input (200 fF per side). The input is matched to a 100 ohm
differential source by off-chip gate and degeneration coils of Q 10.

The IP is delivered as one drawn macro, ``lna_top``, with its LEF abstract. It holds two
drawn cells: ``lna_core`` (input pair with its CMFB, active-inductor load, tuning bank and
followers) and ``lna_bias`` (the mirror from the 50 uA reference and the replicas that set
each bias). Every result below is simulated on the extracted netlists of the two cells,
joined as in ``lna_top``, and the macro's own flat extraction is checked for its gain and
for the wiring that it adds.

The IP contains no synthesised logic. The tuning code arrives on static pins and drives
one inverter pair per bank bit, so there is no logic bench, no digital flow and no logic
fault to report.

Pins
----

Pins of ``lna_top``:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - g_p, g_n
     - in
     - RF input from the gate coils, DC-blocked inside by 3 pF
   * - s_p, s_n
     - inout
     - sources of the input pair, to ground through the degeneration coils
   * - x_p, x_n
     - inout
     - load nodes, to the BAW resonator through pads and bond wires (common mode 0.65 V at tt)
   * - out_p, out_n
     - out
     - to the mixer input, DC level near 0.35 V, specified into 200 fF per side
   * - b0 to b4
     - in
     - tuning code, b4 the MSB, each bit at 0 V or VDD (code 0 gives the highest frequency)
   * - en
     - in
     - enable, static, VDD for normal operation and 0 V for power-down (the testbenches drive it
       through 10 kohm)
   * - ibias
     - in
     - 50 uA reference current into the pin
   * - vdd
     - supply
     - 1.2 V nominal
   * - vss
     - supply
     - ground and substrate

The drawn ``lna_core`` has more pins, which ``lna_top`` (``cells/lna_top.spice``) joins.
The loops leave the core on pin pairs so that the loop benches can break them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pins of lna_core
     - Joined in lna_top
   * - vg, vcas, vref, vbp, vgf, vsink
     - bias lines from the pins of the same name on ``lna_bias``
   * - cmc_o, cmc_i
     - CMFB amplifier output and trim gates, joined to each other and to ``cmc`` of ``lna_bias``
   * - fb_o_p, fb_i_p, fb_o_n, fb_i_n
     - follower feedback capacitor and sink gate of each side, fb_o to fb_i

``lna_top`` is also drawn as one macro, 225.9 um by 240.0 um, with two supply rings on the
top metals (vss outside, vdd inside). Every pin touches the macro's edge. The table gives
each pin from the macro's lower left corner, and ``make abstract`` writes its LEF abstract
with these pins and their directions.

.. list-table::
   :header-rows: 1
   :widths: 20 16 12 36 16

   * - Pin
     - Metal
     - Edge
     - Pin centre (um)
     - Width (um)
   * - g_p, g_n
     - TopMetal1
     - south
     - x 20.0 and 211.6
     - 4
   * - s_p, s_n
     - TopMetal1
     - south
     - x 78.1 and 153.5
     - 3
   * - vdd
     - TopMetal1
     - south
     - x 115.8
     - 4
   * - vss
     - TopMetal2
     - all
     - the outer ring
     - 4
   * - x_p, x_n
     - TopMetal2
     - north
     - x 106.6 and 125.0
     - 2
   * - out_p, out_n
     - Metal4
     - east
     - y 228.3 and 226.1
     - 1
   * - b0 to b4
     - Metal3
     - west
     - y 224.7 (b0) down to 221.1 (b4), 0.9 apart
     - 0.5
   * - en
     - Metal3
     - west
     - y 184.1
     - 0.5
   * - ibias
     - Metal3
     - west
     - y 105.6
     - 0.5

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 50 uA into ``ibias``
   * - Source
     - 100 ohm differential, through the gate coils
   * - Load
     - 200 fF per side
   * - Tuning code
     - static, 0 V or VDD on every bit (the testbenches drive each bit through 10 kohm)
   * - Enable
     - static, 0 V or VDD on ``en``
   * - Supply power
     - 4.42 mW at tt, so 3.7 mA from 1.2 V

The results are given at four corners that span these ranges:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs

Resonator, coils and pads
-------------------------

The IP expects a BAW resonator with the Butterworth-Van Dyke values below, joined to
``x_p`` and ``x_n`` through one bond wire per terminal. The core has no pads of its own,
and every figure assumes 100 fF of pad on each of ``g_p``, ``g_n``, ``x_p`` and ``x_n``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Value
   * - Static capacitance C0
     - 0.40 pF
   * - Motional C1, L1, R1
     - 18.0 fF, 239.8 nH, 3.65 ohm
   * - Q at the series resonance
     - 1000
   * - Series resonance fs, unloaded
     - 2422.5 MHz at 27 C
   * - Parallel resonance fp, unloaded
     - 2476.4 MHz at 27 C
   * - Series resonance with the bond wires
     - 2410.2 MHz at 27 C
   * - Temperature drift
     - -19 ppm/K
   * - Bond wire, per resonator terminal
     - 1 nH in series with 0.51 ohm
   * - Pad, per pin
     - 100 fF to ground
   * - Gate coils, one per side
     - 5.3 nH, Q 10 at 2.45 GHz
   * - Degeneration coils, one per side
     - 2.7 nH, Q 10 at 2.45 GHz

The drift is the one measured on an uncompensated resonator in "Low Power Wireless
Receiver Frontends for Sensor Network Applications" (M. Dielacher, doctoral thesis, Graz
University of Technology, 2011), Section 5.9, and the testbenches carry it as a
temperature coefficient on L1. The coils are modelled as an inductor in series with a
resistor that gives Q 10 at 2.45 GHz.

Note that the resonator's series resonance sits 3 MHz higher than in the first plan
(L1 239.8 nH in place of 240.4 nH). The drawn core carries 63 fF of wiring on each load
node against the 30 fF that the schematic had estimated, and that pulled the top of the
tuning range at slow_hot down to 2450.2 MHz. The 3 MHz move brought that top to
2453.2 MHz, so the passband follows fs about one to one. The range now holds 2450 MHz at
least 3.2 MHz inside its top (slow_hot) and 6.8 MHz inside its bottom (fast_cold). A part
whose fs lies more than about 3 MHz below the value above, or about 7 MHz above it, can
therefore leave 2450 MHz out of reach at one corner. Only the nominal resonator has been
simulated.

Results
-------

The figures come from ``.ci/run`` on a clean clone of commit fb6e64c on 2026-12-21, which
is ``signoff run`` on ``signoff/baw_lna.toml``, ``signoff/lna_core.toml``,
``signoff/lna_bias.toml`` and ``signoff/lna_top.toml``. They were simulated on the extracted
``lna_core`` and ``lna_bias``, joined as in ``lna_top``, in the testbench surroundings
listed above. Each limit is the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 10 11 11 11 13

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Unit
   * - Voltage gain at centre, input port to output
     - at least 15
     - 17.6
     - 17.6
     - 17.9
     - 17.0
     - dB
   * - Noise figure at centre
     - at most 7.5
     - 4.9
     - 4.2
     - 5.8
     - 4.0
     - dB
   * - Image rejection, centre minus 21.4 MHz
     - at least 12
     - 21.4
     - 23.5
     - 20.7
     - 22.6
     - dB
   * - Tuning range of the centre
     - at least 11
     - 17.6
     - 18.6
     - 18.4
     - 16.7
     - MHz
   * - Lowest centre
     - at most 2450
     - 2438.7
     - 2440.6
     - 2434.8
     - 2443.2
     - MHz
   * - Highest centre
     - at least 2450
     - 2456.3
     - 2459.3
     - 2453.3
     - 2459.9
     - MHz
   * - S11 at centre, differential
     - at most -8
     - -26.1
     - -22.2
     - -17.7
     - -26.5
     - dB
   * - Supply power
     - at most 8
     - 4.42
     -
     -
     -
     - mW
   * - Least Rollett K, 0.1 to 10 GHz
     - at least 1
     - 63.3
     - 101.3
     - 54.5
     - 75.7
     -
   * - CMFB phase margin
     - at least 45
     - 70.3
     - 83.4
     - 74.9
     - 68.0
     - deg
   * - Follower phase margin
     - at least 45
     - 90.6
     - 85.1
     - 91.8
     - 88.8
     - deg
   * - Start-up after the supply ramp
     - at most 500
     - 246
     - 399
     - 341
     - 182
     - ns
   * - Gain in a whole-circuit transient
     - at least 15
     - 17.6
     - 17.6
     - 17.9
     - 17.0
     - dB
   * - Gain, worst of 30 mismatch samples
     - at least 15
     - 17.5
     -
     -
     -
     - dB
   * - Image rejection, worst of 30 mismatch samples
     - at least 12
     - 21.3
     -
     -
     -
     - dB

Centre is the code whose gain peak lies nearest 2450 MHz, and the centre frequency is
that peak. Gain is taken from the port voltage on the device side of the source's
50 ohm resistors to the differential output, and NF comes from ``.noise``, referred to a
100 ohm source at 290 K. Start-up is the time after the supply ramp until every bias and
the load common mode are within 2 % of their final values. The two-tone IIP3 rows are
judged on the behavioural model and are given in the next section. The README's results table also
holds the project's own design checks (bias currents, margins and the load-node
conductance) at the same corners.

Centre code over temperature
----------------------------

The resonator drifts by -19 ppm/K and the load drifts with it, so the code that puts the
passband on 2450 MHz moves with temperature, by about one code per 12 K. The table gives
the centre code and the centre gain at five temperatures at each process and supply
corner of the sign-off set (slow_cold and slow_hot share one process and supply and differ
only in temperature). It comes from the ``ac`` bench, which searches all 32 codes at each
point, run with ``make centre-temp``.

.. centre code table, written by tools/centre_table.py

Centre code and centre gain from signoff sim bench/design.toml ac --corner tt,slow_hot,fast_cold --at temp=-40,0,27,55,85 on the extracted lna_core and lna_bias of commit 153bb0b, 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt, 1.2 V
     - ss, 1.08 V, wcs passives
     - ff, 1.32 V, bcs passives
   * - -40 C
     - code 13, 17.5 dB
     - code 12, 17.6 dB
     - code 15, 17.0 dB
   * - 0 C
     - code 10, 17.6 dB
     - code 9, 17.9 dB
     - code 12, 17.0 dB
   * - 27 C
     - code 8, 17.6 dB
     - code 7, 18.1 dB
     - code 9, 17.1 dB
   * - 55 C
     - code 6, 17.7 dB
     - code 5, 18.1 dB
     - code 7, 17.1 dB
   * - 85 C
     - code 4, 17.6 dB
     - code 4, 17.9 dB
     - code 5, 17.0 dB

.. end of centre code table

In the field the code can be taken from a temperature reading, by interpolating between
the rows of the typical column. Process and supply move the code by up to three steps at
one temperature, so a part whose process is not known should start from
the table's entry and search a few codes around it, for example two on each side, keeping
the one with the largest received signal. A code one step off the centre still sees the
channel inside the passband, because one step moves the centre by about 0.55 MHz and the
3 dB passband is about 7.5 MHz wide.

Linearity and the behavioural model
-----------------------------------

The specification judges IIP3 on a Verilog-A model, ``model/lna_baw.va``, which ``make
model`` compiles with OpenVAF. It is a model of the whole LNA with the parts that it
expects, per side: the input network as a series R, L and C seen from the port plane, an
input-referred white noise voltage, a transconductor with a cubic term, the load node as R,
L and C with the follower's input admittance and the bank capacitance at the code beside
it, the pad, the bond wire, the resonator between the two sides (with the drift of L1),
and the follower gain. The ``model`` bench fits it at each corner from transistor runs of
the same corner:

- the input network and the transconductance from the core with its resonator left out
  and its load nodes shorted to each other,
- the load node from the same core driven by a current at the load nodes, less the
  follower's input admittance and the bank capacitance from their own block runs,
- the noise voltage from the ``noise`` bench's NF, so the model's NF at centre equals the
  transistors',
- the cubic from a compression run of the extracted core with the resonator replaced by
  its impedance at centre, sized from the complex change of the output tone (amplitude and
  phase), because the follower's error stands far from in phase with its output.

The model then runs a two-tone transient with tones 400 kHz apart around centre at -35 and
-29 dBm of available power a tone. The ``iip3`` rows read the lower level. The figures
below are from ``signoff sim signoff/baw_lna.toml model`` at each corner on 2026-12-21, on
the extracted core, with the model bench as it then stood. It has since been shortened to
fit the CI budget (design notes, "Run time of the sign-off benches"). It now stops the
compression levels where the weak range of the cubic ends and settles each for 60 ns,
which reads the IIP3 about 0.1 dB lower, and it no longer prints the 1 dB compression
point or the levels at which the follower and the sink leave saturation. Those come from
the ``compression`` bench alone, a design run. The current ``iip3`` figures are in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 40 14 11 11 11 11 10

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Unit
   * - IIP3 of the model, -35 dBm a tone
     - at least -20
     - -1.87
     - -5.45
     - -5.36
     - -0.50
     - dBm
   * - IIP3 of the model, -29 dBm a tone
     -
     - -1.88
     - -5.48
     - -5.40
     - -0.49
     - dBm
   * - Slope of the third-order products
     -
     - 3.00
     - 2.99
     - 3.00
     - 2.99
     - dB/dB
   * - Model against core, centre gain
     - at most 1
     - 0.12
     - 0.12
     - 0.03
     - 0.22
     - dB
   * - NF of the model and of the transistors
     -
     - 4.92
     - 4.20
     - 5.75
     - 3.98
     - dB
   * - IIP3 of the cubic, complex fit
     -
     - -1.89
     - -5.43
     - -5.35
     - -0.48
     - dBm
   * - IIP3 of the cubic, gain-only fit
     -
     - -0.93
     - -3.75
     - -3.89
     - 0.62
     - dBm
   * - Input 1 dB compression, one tone
     -
     - -14.0
     - -15.9
     - -15.9
     - -13.5
     - dBm
   * - Input level of the follower's own 1 dB compression
     -
     - -9.0
     - -10.3
     - -11.3
     - -6.2
     - dBm
   * - Input level at which the follower leaves saturation
     -
     - -14.1
     - -15.3
     - -17.6
     - -8.5
     - dBm
   * - Input level at which the sink leaves saturation
     -
     - -19.8
     - -20.9
     - -20.9
     - -19.2
     - dBm

The transistor circuit itself was run once at tt (``make twotone``, the extracted core, on
2026-12-21, outside CI), with the same tones and levels. It read an IIP3 of -1.59 dBm at
-35 dBm a tone and -1.92 dBm at -29 dBm, with the products rising 3.11 dB per dB, against
-1.87 and -1.88 dBm on the model. The other corners have no transistor two-tone run.

The model holds at the code and corner at which it was fitted, and its cubic holds below
the 1 dB compression point. It is not a model of the bias, the start-up or the tuning.
Each model bench run leaves its fitted parameters in ``model_parameters.txt`` in its run
folder, ready for a ``.model`` card of ``lna_baw``. The model's ports are ``in_p`` and
``in_n`` at the port plane (the board side of the gate coils, behind a 2 x 50 ohm source)
and ``out_p`` and ``out_n``, which it drives as ideal sources.

Power-down
----------

With ``en`` at 0 V the IP draws only leakage. Switches in ``lna_bias`` clamp the ``ibias``
pin to ground, pull ``vbp`` and ``cmc`` to VDD and pull ``vg``, ``vcas``, ``vgf`` and
``vsink`` to ground. Every current source, the CMFB amplifier, the trims, the input pair,
the cascodes, the followers and the sinks are then off, and the load nodes rise to VDD
through the load resistors, so there is no DC across the resonator. The switches sit on
bias lines only, and the RF path carries no new device. Their off-state leakage into the
enabled lines is 0.23 nA or less per switch at slow_hot (an operating point,
2026-12-21), against the 2.9 uA reference on the servo's integrator, the most sensitive
of those lines. The ``ac``, ``noise``, ``loops``, ``power`` and ``startup`` benches were
run with the switches at tt and slow_hot (``signoff sim signoff/baw_lna.toml BENCH
--corner tt,slow_hot``, 2026-12-21, on the design with the earlier 90 uA trim) and
compared with the results table of that design, and for ``loops``, and for ``ac`` and
``startup`` at slow_hot, with the same benches run without the switches. The CMFB loop's
phase margin fell by 0.04 degrees and its unity-gain frequency by 0.02 MHz at both
corners, and at slow_hot the trim current rose by 0.005 uA and the start-up by 0.04 ns. No other figure moved by more than a unit in its
fourth digit.

The servo's integrating capacitor is discharged in power-down rather than held, so a
wake-up repeats the start-up from a supply ramp and does not depend on how long the IP was
off.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 11 11 11 8

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Unit
   * - Supply current powered down, ``ibias`` off
     - at most 1000
     - 18.9
     - 0.6
     - 37.9
     - 32.1
     - nA
   * - Supply current powered down, ``ibias`` left on
     -
     - 22.1
     - 0.6
     - 50.0
     - 32.5
     - nA
   * - ``ibias`` pin voltage powered down, reference left on
     -
     - 16.7
     - 20.1
     - 23.7
     - 13.3
     - mV
   * - Wake-up, ``en`` rising to centre gain within 0.5 dB of its settled value
     - at most 1000
     - 198
     - 249
     - 211
     - 194
     - ns
   * - Centre code of the wake-up run
     -
     - 8
     - 12
     - 4
     - 15
     -
   * - Settled gain of the wake-up run
     -
     - 17.6
     - 17.6
     - 17.9
     - 17.0
     - dB

The currents are the worse of codes 0 and 31, taken from a transient with ``en`` at 0 V
(``signoff sim signoff/baw_lna.toml powerdown --corner tt,slow_cold,slow_hot,fast_cold``,
2026-12-21). The supply current with ``ibias`` left on is the IP's own, without the 50 uA
that the clamp sinks from the reference to ground. At ff, 85 C and 1.32 V, which no corner
above combines, the same bench read 650 nA with ``ibias`` off and 734 nA with it left on
(``signoff sim bench/design.toml powerdown --corner fast_hot_low --at vdd=1.32``,
2026-12-21), so the leakage grows fast with temperature at the fast corner.

The wake-up figures come from ``signoff sim signoff/baw_lna.toml wakeup --corner
tt,slow_cold,slow_hot,fast_cold`` (2026-12-21), on the extracted core. The bench finds the
centre code with ``en`` at VDD, then starts a transient from the powered-down operating
point with a -50 dBm tone at centre and raises ``en`` after 2 ns, with the supply and
``ibias`` on. The gain from the input port to the output is read in windows of 10 RF
periods, and the wake-up time ends with the last window that lies more than 0.5 dB from the
gain of the run's last 100 ns. The run covers 600 ns after ``en``, more than twice the
slowest wake-up, and two project rows hold its last 100 ns flat within 0.05 dB
(``wakeup_settled``) and within 0.1 dB of the AC centre gain (``wakeup_ac_agreement``), so a
wake-up too slow for the run fails instead of reading short. The figures above were read
with a 1.1 us run, and at tt the 600 ns run reads the same 198.4 ns. Note that the resonator's own envelope, with the 7.5 MHz
passband, is part of the wake-up as well as the bias.

The bench runs at 10 time steps per RF period to keep it short. On the design with the
earlier 90 uA trim the same bench read 194 ns at tt at 10 steps, 189 ns at 20 and 184 ns
at 100 steps per period (2026-12-21), so the coarse step reads the wake-up about 6 % long.
Its settled gain agrees with the AC centre gain within 0.001 dB at every corner.

Sequencing
~~~~~~~~~~

- ``ibias`` may stay on while the IP is powered down. The clamp then sinks the 50 uA
  reference to ground with the pin near 20 mV, and the IP's own supply current stays at the
  leakage above. If the reference is fed from the same supply, the supply carries the
  50 uA as well.
- Bring ``ibias`` up before ``en``, or together with it. The wake-up figure above was taken
  with the reference already on. A reference that arrives after ``en`` adds its own
  settling, which has not been simulated.
- Pull ``en`` low before the reference is turned off. A reference removed with ``en`` high
  leaves the bias lines unclamped and the servo capacitor charged, and a start from that
  state has not been simulated.
- At power-up ``en`` may rise with the supply. The ``startup`` bench ramps the supply,
  ``ibias``, ``en`` and the code bits together.

Largest input
-------------

The largest input that the IP survives is set by the ratings of its thin-oxide devices.
The SG13G2 Process Specification (Rev. 1.2, sections 2.1 to 2.3) heads its thin-oxide
NMOS, PMOS and isolated NMOS tables with VGS of at most 1.65 V at 125 C, and gives a drain
breakdown (BVDSS) of at least 2.0 V for a 10 um by 0.13 um NMOS. We hold the gate-source,
gate-drain and gate-body voltage of every MOS in ``lna_core`` to 1.65 V and its
drain-source voltage to 2.0 V.

Enabled, every device stays within these ratings up to **-14 dBm** of available power in
one tone at the centre frequency, the worst over the corners run. Two equal tones peak at
twice the amplitude of one, so this is also the envelope peak of two tones of -20 dBm
each. At -13 dBm the off bank switches pass 1.65 V at fast_cold and fast_wcs.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 42

   * - Corner
     - Supply
     - Largest safe level
     - Limiting device at that level
   * - fast_cold
     - 1.32 V
     - -14 dBm
     - bank switch, gate-drain 1.638 V
   * - fast_wcs
     - 1.32 V
     - -14 dBm
     - bank switch, gate-source 1.643 V
   * - sf
     - 1.2 V
     - -9 dBm
     - bank switch, gate-source 1.647 V
   * - fs
     - 1.2 V
     - -10 dBm
     - bank switch, gate-source 1.647 V
   * - fast_hot_low
     - 1.08 V
     - 0 dBm, the top step
     - bank switch, gate-source 1.647 V
   * - slow_bcs
     - 1.08 V
     - 0 dBm, the top step
     - bank switch, gate-drain 1.631 V

The off bank switches are the worst device at every corner run. Their gate sits at 0 V
while both ends of their channel sit at VDD through the bias lines, so the gate oxide
carries VDD plus the swing of the load node, and the limit follows the supply. In a check
run at fast_wcs the followers' gate-body voltage came next (1.34 V at -14 dBm, 1.58 V at
0 dBm), and every other device kept more margin than the followers.

These levels come from the ``stress`` bench, run through ``signoff sim bench/design.toml
stress --samples 0 -j 2`` at fast_cold and at the five crossings on 2026-12-21, on the
extracted core with ``lna_bias`` as its schematic. The bench steps one tone at centre from
-20 to 0 dBm in 1 dB steps, so a level is resolved to 1 dB. At fast_hot_low and slow_bcs
no step up to 0 dBm failed. The top step at fast_hot_low is only 2.7 mV inside the rating,
so its limit is about 0 dBm. The sign-off corners tt, slow_cold and slow_hot were not run.
Their supply is 1.2 V or 1.08 V, and at the crossings a lower supply gave a higher limit.
The method, its checks and the figures at the step above each limit are in the section
"Device voltages" of ``doc/crossings.rst``.

Powered down, the largest safe input is **+7 dBm** in one tone at the centre frequency,
the worst over the same six corners (``stress_off``, ``signoff sim bench/design.toml
stress_off --samples 0`` at fast_cold and the five crossings, 2026-12-21). A transmitter
sharing the antenna can drive the input while the IP is off. With the IP off the
follower's drain sits at VDD while its gate follows the load node, so the follower's
gate-drain oxide reaches 1.65 V first, at +8 dBm at four of the corners. At slow_bcs the
input device's gate-source voltage comes first, at +9 dBm. At fast_wcs the margin at
+7 dBm is only 3 mV, so treat +7 dBm as the limit to about 1 dB. The sign-off corners tt,
slow_cold and slow_hot were not run powered down.

Curves
------

The curves are drawn by ``make plots``, which runs the ``tuning`` bench at the four
corners and the ``noise_curve`` bench at tt through ``signoff sim`` on
``bench/design.toml``, on the extracted core, and plots their data files with
``tools/plots.py``. The runs behind the pictures below were made on 2026-12-21.

.. figure:: lna_gain_by_code.png

   Gain from the input port to the output against frequency for all 32 codes at tt, with
   the centre code (8) in black and the wired series resonance near 2410 MHz. From
   ``make plots`` (``signoff sim bench/design.toml tuning --corner
   tt,slow_cold,slow_hot,fast_cold --samples 0 -j 2``), run on 2026-12-21.

The peak falls from 18.9 dB at code 0 to 14.3 dB at code 31 at tt, because the bank's
capacitance lowers the resonator's impedance at the pulled resonance and its switches add
loss. Only the centre code is held to the specification's 15 dB. The codes far from the
centre are there to bring the passband back to 2450 MHz when the corner or the resonator
moves it.

.. figure:: lna_centre_by_code.png

   Peak frequency and peak gain of every code at the four corners. From the same
   ``make plots`` run of ``tuning``, 2026-12-21.

The centre is code 8 at tt, 12 at slow_cold, 4 at slow_hot and 15 at fast_cold. A step
of the code moves the peak by 0.54 to 0.60 MHz on average, and by less towards code 31.

.. figure:: lna_nf_curve.png

   Noise figure against frequency at the centre code at tt, in steps of 0.5 MHz. From
   ``make plots`` (``signoff sim bench/design.toml noise_curve --corner tt
   --samples 0``), run on 2026-12-21.

The noise figure is lowest at the gain peak (4.9 dB, as the ``noise`` bench reads) and
stays under 5.3 dB across the 3 dB passband (2446.5 to 2454.0 MHz at tt).

.. figure:: lna_model_linearity.png

   Output tone and third-order product of the fitted model against the available power
   per tone at tt, with slope-1 and slope-3 lines from the lowest level. Made by the last
   steps of ``make plots``, ``tools/model_sweep.py`` at 27 C on the fitted parameters of a
   ``signoff sim signoff/baw_lna.toml model --corner tt`` run and then ``tools/plots.py``,
   run on 2026-12-21.

Layout
------

.. figure:: lna_top_layout.png

   The drawn macro ``lna_top``, written by ``make layout-png`` from the GDS of ``make layout``.

The macro is 225.9 um by 240.0 um, 54207 um² (``lna_top.area_um2``). The bias cell
(57.8 um by 125 um) sits west of the core's bank and followers, and its lines run down to the
core in Metal2 lanes between the two cells. Two supply rings on the top metals, vss outside
and vdd inside, are tied to both ends of the core's supply lanes and to the bias cell's
straps. The follower loops close on short bars at the core's north edge, so each loop stays
within the core's own area. The macro adds 5.2 fF to ``x_p``, 4.8 fF to ``x_n`` and
19.0 fF to ``cmc`` over the cells' own extractions. ``signoff run signoff/lna_top.toml``
passes DRC, LVS and extraction of the macro and holds ``top_gain`` on its flat extraction
at every corner (figures in the README's results table, from the run named under Results).

``make abstract`` writes the LEF abstract ``build/lef/lna_top.lef`` with Magic from the
macro's GDS. It has one pin for every port: g, s and the supplies on TopMetal1 and TopMetal2
at the south edge and around the rings, x_p and x_n on TopMetal2 at the north edge, out_p
and out_n on Metal4 at the east edge, and b0 to b4, en and ibias on Metal3 at the west edge.
Each pin carries its direction from the pin table and a use (ANALOG for the RF pins and
``ibias``, SIGNAL for the code and ``en``, POWER and GROUND for the supplies). Magic writes
the whole metal of each pin's net as the pin, and every other shape on the routing layers
as an obstruction, so a router sees the macro as drawn. OpenROAD reads it with the kit's technology LEF in the
project's tests. The GDS and the LEF are built from the scripts and are not kept in the
repository.

.. figure:: lna_core_layout.png

   The drawn ``lna_core``, written by ``make layout-png`` from the GDS of ``make layout``.

The core is 197.4 um by 212.5 um (41940 um² of drawn shapes). In the run named under
Results, ``signoff run signoff/lna_core.toml`` passes DRC, LVS and extraction. The input
pair and its cascodes are split into four units per side in an ABBAABBA row, each bank bit
is one cell with its units mirrored about its switch, and the two halves and the two
followers are mirrored. Each load node runs on one straight TopMetal2 track and carries
63 fF of wiring. The GDS is built from ``layout/lna_core.py`` and is not kept in the
repository.

The bias cell (``layout/lna_bias.py``) has the PMOS sources on ``vbp`` in one array of two
rows, the second the first reversed, so each source's units have their centroid at the
middle of the array, with the bias diode among them and dummies at both ends. The mirror
from ``ibias`` is one row with the reference diode split in two about the trim reference.
Each bias line runs east in its own lane past its decoupling capacitor to its pin, with its
power-down clamp beside it. It passes DRC, LVS and extraction in
``signoff run signoff/lna_bias.toml``, whose row ``bias_sink_current`` holds a copy of one
follower sink finger on ``vsink`` between 57 and 92 uA with the cell alone.

S-parameters
------------

``make touchstone`` writes the four-port S-parameters of ``lna_top`` at tt and at the
centre code as ``build/touchstone/baw_lna_tt_codeN.s4p`` (code 8 on the present design),
through the ``touchstone`` bench and ``signoff sim`` on ``bench/design.toml``. The file is
generated, not kept in the repository, and its header repeats the points below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Ports
     - 1 ``port_p``, 2 ``port_n``, 3 ``out_p``, 4 ``out_n``, 50 ohm each
   * - Input plane
     - the board side of the gate coils, so the coils, the input pads and the degeneration
       coils are inside the network
   * - Output plane
     - the output pins, with the 200 fF mixer load on each inside the network
   * - DC blocks
     - 100 pF in series with every port, inside the network
   * - Also inside
     - the BAW resonator with its bond wires and pads, the bias from ``lna_bias`` with an
       ideal 1.2 V supply and 50 uA reference, the code pins held at the centre code
   * - Grid
     - 0.1 to 10 GHz at 50 points a decade, with 2.35 to 2.55 GHz at 0.25 MHz in its place
       (900 points)
   * - Netlist
     - ``lna_core`` extracted, ``lna_bias`` schematic, tt

The bench reads the file back as a mixed-mode network. At tt (run on 2026-12-21) it gave
an S11 of -26.9 dB at centre and a least Rollett K of 62.9, the figures of the results
table. Note that the 50 ohm output ports load the followers far more than the mixer does,
so the file's S21 is not the voltage gain of the results table. The 200 fF sits on each
output pin, inside the port's 100 pF DC block, and must be taken out before a mixer model
of your own is attached.

Changes from the 0.13 um design
-------------------------------

The circuit follows the LNA of Chapter 7 of the thesis named above. That LNA ran from a
2 V supply at 2 mA (Section 10.8) in 0.13 um CMOS, with an on-chip match. Here the supply
can fall to 1.08 V, and three things had to change.

Active-inductor headroom
~~~~~~~~~~~~~~~~~~~~~~~~

In the thesis the PMOS active inductors (P1 and P2 in Table 7.2) carry 750 uA each, the
whole current of the input devices M3 and M4, and M0 carries the 1.5 mA of both sides. At
1.08 V the active inductor's source-gate drop runs from 0.45 V to 0.65 V over the corners,
which leaves about 0.5 V for the cascode and the input device together, so there is no
room for a tail source. The input pair is biased from a replica through its gate
resistors instead, and the load common mode is held by a CMFB loop at VDD less the drop of
a scaled replica of the active inductor.

The active inductor itself carries only about 160 uA at gm/ID 13 (gm 1.65 to 2.0 mS, near
the thesis's 1.7 mS at a fifth of its current). A 730 ohm resistor to VDD on each side
carries most of the pair current and sets the loss at the peak, and a small PMOS trim
takes the rest, held near 75 uA by a servo in ``lna_bias``. Even so the stack is tight. On
the extracted core at slow_cold the input device keeps 0.028 V above its saturation
voltage and the cascode 0.111 V (design notes, "Input device out of saturation at ss, bcs,
-40 C, 1.08 V"). The load is now a large part of the noise. At tt the ``noise`` bench
gives the active inductor 0.40 of the noise factor, the follower 0.30 and the load
resistors 0.22, against 0.48 for the input pair.

Follower loop gain
~~~~~~~~~~~~~~~~~~

The follower's feedback (thesis, Section 7.3) feeds the signal across the drain resistor
R3 back to the current sink M1, which lowers the output impedance to
1 / (gm7 (gm1 R3 + 1)) by its Eq. 7.4. With R3 = 1 kohm and gm1 = 4.8 mS (Tables 7.1 and
7.2) the loop gain gm1 R3 is about 4.8.

At 1.08 V the follower's drain must stay above the saturation voltages of the follower and
the sink plus the output swing, which limits R3 to about 0.7 kohm at 0.6 mA. We use 450
ohm, which puts the drain at 0.81 V with ss devices at 1.08 V. A 200 fF capacitor passes
0.76 of the drain signal to the 5.6 to 7.4 mS sink, so the loop gain is about 2. The
follower's block bench at tt (``follower_loop``, on the follower schematic with ideal
bias, run on 2026-12-21) reads 6.4 dB of loop gain at 100 MHz and 4.2 dB at 2.45 GHz, with
unity near 5 GHz and 87 degrees of margin. A small R3 also keeps the follower's negative
input conductance below the resonator's loss at code 0. The least load-node conductance
without the resonator is 0.96 mS or more on the extracted core.

The follower runs at 0.5 to 0.67 mA per side over the corners, more than twice the
thesis's 250 uA. With the smaller loop gain, Eq. 7.4 asks more of the follower's own gm
for the same output impedance. Its body is on the substrate, since the extraction cannot
model an isolated well. A larger active-inductor gate resistor and a small cross-coupled
pair in the load win back the 1.3 dB that the body effect costs.

Where linearity now limits
~~~~~~~~~~~~~~~~~~~~~~~~~~

The output now limits first. The follower's output sits near 0.35 V, and the sink below it
needs 0.19 V across it, so the output can fall only about 0.16 V before the sink leaves
saturation. The follower's block bench (``follower_p1db``, on the follower schematic with
ideal bias, run at the four corners and at the crossings) finds the sink leaving
saturation at 137 to 172 mV of output per side, while the output compresses by 1 dB only
at 274 to 369 mV. On the load side the cascode keeps 0.111 V above saturation at the slow
corners, so a load-node swing of about 0.1 V per side reaches it there as well.

The compression bench on the extracted core (table above) finds the sink leaving
saturation first, at -19.2 to -20.9 dBm available at the input over the corners, then the
follower at -8.5 to -17.6 dBm. The whole circuit compresses by 1 dB at -13.5 to
-15.9 dBm, and its two-tone IIP3 is -0.5 to -5.5 dBm on the model.

The review of the plan expected the follower's third-order error near 90 degrees from its
output (design review, row S1), so that a cubic fitted to gain loss alone would read the
IIP3 far too good. On the extracted core the gain-only fit reads 1.0 to 1.7 dB better than
the complex one, and the model takes the complex one. The thesis's rule of 9.6 dB between
P1dB and IIP3 (Section 7.4) would put the IIP3 at -3.9 to -6.3 dBm, 0.8 to 3.4 dB below
the model's.
