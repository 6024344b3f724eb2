Design notes
============

Each note is a failure met while building the LNA, with its cause and the fix that is now in
the cells, the layout or the benches. Figures are from ``signoff sim`` runs of the named
bench at the named corner, on the schematic up to the note on the drawn core's load nodes
and on the extracted core after it.

CMFB loop with 20 degrees of margin
-----------------------------------
The first CMFB amplifier used a 40 um by 0.5 um PMOS pair behind 40 kohm sense resistors.
The sense resistors and the pair's gate capacitance made a second pole near 25 MHz, and the
loop crossed unity near 80 MHz with about 20 degrees left (loops, tt). The sense resistors
are now 20 kohm, the pair is 20 um by 0.2 um, and 2 pF on ``cmc_o`` sets the dominant pole.
The loop now crosses near 45 MHz with 75 degrees at tt and slow_cold.

Input pair at 1.29 mA instead of 1 mA
-------------------------------------
The input replica was a single 3.5 um finger while the pair used 7 um fingers, and the
current density per micron differs with finger width. The pair is now 40 fingers of
3.5 um, the same finger as the replica, and runs at 1.05 to 1.2 mA over the corners.

Follower bias from the first replicas
-------------------------------------
The first follower gate replica had its body on ground and sat on an rhigh resistor, so
the follower output sat 60 to 130 mV above its intended 0.35 V, and its feeding PMOS had
only 60 mV at slow_cold. The replica is now one follower finger in its own isolated well on
an rppd resistor at 50 uA, and every PMOS current source copies a weak-inversion diode, so
the feed keeps working with 0.12 V across it.

Top of the tuning range below 2450 MHz at slow_hot
--------------------------------------------------
With a 120 um bleed the highest centre at slow_hot was 2449.8 MHz, because every
femtofarad of fixed capacitance on a load node moves the passband by about -0.03 MHz. The
bleed is now 80 um wide, which puts the top at 2450.5 MHz at slow_hot. The margin is
thin, and the fixed capacitance of the load nodes must not grow when the core is drawn.

Follower gate stopper noise
---------------------------
The 330 ohm gate stopper that kept the follower's input conductance near zero raised the
follower's share of the noise factor to 0.76 at tt, and NF reached 7.32 dB at slow_hot.
A 127 ohm stopper brought slow_hot to 6.94 dB. Once the load resistors had taken the
bleed's place the stopper was the follower's largest noise source, and it is now 40 ohm:
the follower's share at slow_hot fell from 0.57 to 0.31 (noise), and the least load-node
conductance stayed positive at every corner (loops; the extracted figures are in the note
on the body tie below).

Start-up slower than 500 ns
---------------------------
The first supply-ramp run settled in 600 ns at tt. The bank's 250 kohm bias lines (about
140 ns) and the 20 kohm gate resistors behind 7 pF of DC blocks, fed by only 25 uA, were
the slow parts, and the CMFB output settled last because it follows the pair current.
The bank lines are now about 100 kohm, the gate resistors 5 kohm and the input replica
runs at 50 uA. The bench now reads 213 ns at tt and 313 ns at slow_cold.

Start-up transient stopped at slow_hot
--------------------------------------
With the trapezoidal rule the supply-ramp run stopped with "timestep too small" at
0.3 ns at slow_hot, at the follower's isolated-well diodes. The start-up deck applies no
tone, so it uses gear. The RF benches keep the trapezoidal rule.

Phase margin of an AC-coupled loop
----------------------------------
The follower loop is AC-coupled through its feedback capacitor, so its loop gain crosses
unity twice: upward near 7 MHz with phase lead and downward near 3.8 GHz with lag. The
first margin code folded the phase lead into a negative margin and refused two crossings. It now
reads the phase against the loop's strongest point and takes the worse crossing.

Transient step and the resonator's Q
------------------------------------
At 150 steps per RF period the trapezoidal rule reads the bench resonator alone (loaded Q
about 775) 0.22 dB low against AC. The resonator check therefore uses 300 steps per
period. The whole-circuit transient, at a loaded Q near 300, agreed with AC within
0.04 dB at 150 steps. It now runs at 120 steps for its run time and agrees within
0.12 to 0.17 dB over the corners (see the note on run time below).

Follower in an isolated well
----------------------------
The follower sat in a kit isolbox with its body on its source. To see what sign-off makes
of it, we drew one follower finger (a 5 um by 0.13 um sg13_lv_nmos) inside a 6.5 um by
9.5 um isolbox PCell with a ptap1 body tie to the source, contacts on three sides of the
well ring for vdd and a ptap1 outside for vss, and gave it a two-line schematic (the finger
and ``isolbox w=9.5u l=6.5u``) in a scratch configuration of kind analog.

- ``signoff extract CONFIG follower_finger`` stopped at once with "Magic can't extract the
  isolbox of follower_finger: name the project's own netlist as its 'extracted'". Magic
  was not run, so there is no capacitance.
- ``signoff run CONFIG --only drc,lvs`` passed drc once the p-well diffusion sat 1.24 um
  inside the buried layer (nmosi.b) and 0.39 um from the well ring (nmosi.c). LVS failed
  before any match with "in the schematic, xiso uses isolbox, which is neither a defined
  subcircuit nor a device of the kit", with the note that the cell was extracted by the
  kit's KLayout deck for its isolbox. A project netlist given as ``extracted`` has to
  match this schematic too, so that route is closed as well.
- With the isolbox line taken out of the schematic, the same layout matched (1 device,
  5 ports) and pex wrote 2.9 fF of wiring. Magic put the body on ``out`` through the
  p-well tie but wrote neither well junction, so about 0.4 fF sat between ``out`` and
  ``vdd`` where the isolbox model carries tens of fF. LVS passes on such a layout while
  the simulated netlist misses the well.

The follower and its bias replica therefore have their body on the substrate (vss), with
no isolbox and no ``.nodeset``.

Bank wiring and the top of the tuning range
-------------------------------------------
The bank is one bit subcircuit with ``units`` and ``fingers`` parameters, placed five
times. LVS accepts that form (75 devices and 9 ports match), and ``ac`` at tt read the
same figures as the flat bank (gain 17.93 dB, 2435.8 to 2454.0 MHz). LVS refuses the
estimated wire loads as ideal elements, so they are gone from the bank. Without them the
range at tt is 2435.9 to 2455.2 MHz, centre at code 6.

With the drawn and extracted bank in place of its schematic (other blocks still on their
estimated loads), ``ac`` reads 2435.6 to 2452.9 MHz at tt and 2431.7 to 2449.7 MHz at
slow_hot, where the top of the range misses 2450 MHz. Each load node carries 9.3 fF
of bus and strap wiring to ground. The larger part is the switch's own Metal1: its
interleaved source and drain strips couple the two switch nodes by about 0.53 fF a finger
(8.6 fF in the MSB), which the schematic's estimates did not hold. At code 0 this cap
sits in series with the large units, so nearly all of it loads the resonator.

Load resistors and the range of the CMFB trim
---------------------------------------------
The bleed made 1.4 of the noise factor at slow_hot, so the load now carries most of the
pair current in a 730 ohm resistor to VDD on each side, and a small CMFB-driven PMOS
trims the rest. The resistor replaces the differential shunt as the load's loss. Its
current is VSG/R_L, though, and VSG runs from 0.45 V (ff, 85 C) to 0.65 V (ss, -40 C)
while rppd spreads by about 10 %. With the pair current set by its replica alone, the
trim would have to cover everything between the pair current and VSG/R_L plus the active
inductor, and at ss, bcs, -40 C and 1.08 V it cuts off.

Our first answer was a proportional servo: a 1/8 copy of the trim on ``cmc`` took current
from the input replica's source through a mirror, with a 200 kohm and 2 pF filter. At a
loop gain of 10 the trim still ran from 66 uA (ss, bcs, -40 C, 1.08 V) to 153 uA (ff,
wcs, 85 C, 1.32 V), and at 20 from 79 to 136 uA, because the replica's PMOS source
itself moves by 10 % over the corners (operating point, six corners). Worse, the loops
bench read a CMFB margin of 42 degrees at 4 MHz at tt and the start-up bench 1.2 us at
slow_cold. The small trims give the direct CMFB path an eighth of the bleed's gm, so that
path crosses near 4.6 MHz, right where the servo's filter pole sat, and the filter also
slews slowly at power-up.

Integrating trim servo
----------------------
The servo in ``lna_bias`` now integrates: a 1/32 copy of one trim and a 3.4 uA reference
meet on ``ntf``, and the capacitor there sets the current that a degenerated sink takes
from the input replica. The trims sit at 88 to 93 uA at all four corners and at both
crossings above, and a replica offset no longer reaches them.

With 8 pF on ``ntf`` and the 2 pF CMFB capacitor the loops bench read 34 to 50 degrees
(34 at fast_cold), and start-up took 0.9 to 1.2 us at every corner, because the
integrator sat close to the direct path's crossing and ``ntf`` started from 0 V, so the
pair came up with too much current and the CMFB output railed. The CMFB capacitor is now
0.3 pF, which moves the crossing to 12 to 20 MHz, the integrator has 1.7 pF, and that
capacitor returns to a quarter-scale copy of the sink instead of ground, so ``ntf``
starts near its final level. Loops now reads 67 to 83 degrees and start-up 170 to
420 ns, with slow_cold the slowest. Of 1.2, 1.7, 2.4 and 3.5 pF on ``ntf``, 1.7 pF gives
the shortest start-up over slow_cold and slow_hot together, so there is little room to
trade margin for speed here.

Active-inductor current at the fast corners
-------------------------------------------
With the servo holding the trim current, ``cmc`` sits wherever the trim needs it, 0.34 V
above the CMFB amplifier's balanced output at fast_cold. The amplifier's gain of about 27
turns that into 13 mV of offset on the load common mode, and the active inductor carried
147 uA against 174 uA asked by its replica (-15.6 %). A 0.8 kohm source resistor on each
trim lowers ``cmc`` by 70 mV at every corner, and the active inductor is now within
-12 % and +12 % of its replica at the four corners and both crossings (ac and operating
point). With the narrower trim described below, the degeneration also brought the trim's
share of the noise factor at slow_hot from 0.29 to 0.13 (noise).

Gain lost to the follower's body tie
------------------------------------
With its body on the substrate the follower loses about 1.3 dB to the body effect, and
the local feedback through the sink cannot make that up, since it only divides the load
term. The load resistors alone left the gain at 16.4 dB at tt and 15.7 dB at fast_cold
(ac). A 20 kohm active-inductor gate resistor in place of 5.2 kohm cuts its loss at
2.45 GHz to about a quarter and gave 0.4 dB. The rest comes from a cross-coupled PMOS
pair at the active inductor's density, 4 um per device, which puts -0.35 mS on each
side in the differential mode and acts as a diode in the common mode. Gain is now 17.4
to 18.8 dB over the corners. The pair is new to the architecture, and the second
independent review of the load (L5 to L7 in the design review) covered it. Its noise share is 0.10 at slow_hot. On
the extracted core the least load-node conductance without the resonator is 0.96 mS at
slow_cold and 1.17 to 1.21 mS at tt, slow_hot and fast_cold (loops).

Top of the tuning range at slow_hot
-----------------------------------
Dropping the 80 um bleed raised the top of the range at slow_hot from 2450.6 to
2451.7 MHz (ac, slow_hot), short of the 2453 MHz that would leave layout 2 MHz. The
cross-coupled pair that wins back the gain adds 13 fF per node and took it to
2450.8 MHz. A trim of 12 um by 0.5 um in place of 24 um by 1 um (8 fF) and a follower of
50 um in place of 60 um (7 fF) bring it to 2451.3 MHz. Two further attempts failed.
Taking the 38 fF gate capacitor off the active inductor gained 0.2 MHz at 20 kohm and
0.4 MHz at 15 kohm, but the active inductor's loss rose so much that gain at slow_hot fell
from 18.75 to 17.37 and 17.28 dB. Bank switches of half the width, tried on an
uncommitted copy of the bank cell, gained 0.7 MHz and cost 0.35 dB, because the wiring at
the switch nodes makes most of the bank's load at code 0. About 60 fF per node would still
have to go, more than the load, the follower and the trims can give.

Drawn core's load nodes and the resonator
-----------------------------------------
The schematic had estimated 30 fF of wiring on each load node. The drawn core carries
63 fF (``signoff extract``): about 20 fF from the input block, where the cascodes' own
Metal1 strips couple to their sources, 25 fF from the bank's bus and switch straps, 10 fF
from the load block, 5.5 fF from the followers and 3 fF of top-level wiring. With it the
top of the range at slow_hot read 2450.2 MHz on the extracted core (``ac``, slow_hot),
short of the 2452 MHz goal, and the notes above show that the cells had no more
capacitance to give. The resonator that the IP expects is therefore 3 MHz higher: L1 is
239.8 nH in place of 240.4 nH, so fs is 2422.5 MHz at 27 C, fp 2476.4 MHz unloaded, and
the wired notch 2410.2 MHz. The range on the extracted core is now 2434.8 to 2453.3 MHz at
slow_hot and 2443.2 to 2459.9 MHz at fast_cold, and rejection rose by about 1 dB, since the
notch moved closer to the image.

Currents of an extracted core
-----------------------------
The benches read the load and follower currents from device probes such as
``@n.xdut.xcore.xload.xmai_p.nsg13_lv_pmos[ids]``. Magic renumbers the devices of the
extracted core, so ``ac`` stopped on the first probe. The benches now read each current
from a copy of the device in the bench, held at the same terminal voltages through
voltage-controlled sources: the active inductor, the trim and its source resistor, and the
follower's drain resistor. The pair current comes from the bench's own degeneration coil.
A copy draws its own mismatch, so these records are exact at the corners and approximate
in a mismatch sample. On the schematic at tt the copies read the same as the probes had
(trim 91.5 uA, follower 597 uA).

CMFB fault on the drawn core
----------------------------
The planted CMFB fault swapped the amplifier's inputs in ``cells/lna_input.spice``. Once the
core is drawn its rows are simulated on the extracted layout, so a patch to the schematic
alone no longer reaches the simulation. Swapping the two pair devices in the layout script
shorted their drains together, so the fault is now a slip that fits both views: the
amplifier's mirror is diode-connected on the output side, in the schematic and in the
layout. It flips the sign of the common-mode feedback just as the input swap did, and
``make layout`` rebuilds the faulty core before its rows run.

Input device out of saturation at ss, bcs, -40 C, 1.08 V
--------------------------------------------------------
The cascode gate used to be the VGS of a pair-density diode plus 0.22 V on an 18 kohm
rppd resistor, both fed by a fixed 12 to 15 uA. At ss, bcs, -40 C and 1.08 V (the
``slow_bcs`` corner of ``bench/design.toml``) the servo runs the pair at 1.28 mA against
1.11 mA at slow_cold, with the load common mode at the same 0.43 V, because the low sheet
resistance asks more current of the load resistors. The same low sheet resistance
(234 against 286 ohm) shrank the resistor's drop, so ``vcas`` came out 39 mV below its
slow_cold value just where the pair needed more room. The input device had 0.123 V across
it against a Vdsat of 0.146 V.

We first fed the old diode and resistor from a quarter of the replica's net current,
which held ``vcas`` level between slow_cold and slow_bcs. The replica current is lower at
every other corner, though, and in an operating point the input device was left with
0.024 V at tt and -0.021 V at ff, 85 C, 1.08 V while the slow_cold cascode had only
0.081 V.

The diode is now a stack of three 0.9 um by 0.13 um devices with no resistor. It is fed by
a quarter of the replica's PMOS source less an eighth of the servo sink, 19 to 22 uA, so
its current still rises where the servo takes less from the replica. The stack runs near
gm/ID 7, and its overdrive grows with temperature as the input device's Vdsat does. Against
slow_cold, its share of the sink gives the input device about 7 mV more at slow_bcs. The table gives Vds minus Vdsat of the
input device (``input_vds_margin_v`` of the ac bench after the change, an operating point
of the same circuit before it) and of the cascode (operating point), on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input, before (V)
     - Input, now (V)
     - Cascode, before (V)
     - Cascode, now (V)
   * - tt
     - 0.041
     - 0.041
     - 0.282
     - 0.281
   * - slow_cold
     - 0.027
     - 0.028
     - 0.112
     - 0.111
   * - slow_hot
     - 0.020
     - 0.027
     - 0.119
     - 0.111
   * - fast_cold
     - 0.065
     - 0.057
     - 0.443
     - 0.451
   * - slow_bcs
     - -0.023
     - 0.020
     - 0.151
     - 0.108

Gain at slow_bcs rose from 17.05 to 17.14 dB (ac). In 30 mismatch samples at slow_bcs
the input device keeps 0.006 to 0.034 V (ac), so that corner is still the thinnest. The
CMFB margin rose by 2 to 4 degrees at the four corners (73.4, 85.5, 79.4 and 71.1 degrees,
loops). Because the cascode gate now follows ``ntf`` it settles later at power-up (210
against 153 ns at slow_cold), and although ``cmc`` still sets the start-up time, that went
from 423 to 431 ns at slow_cold and from 227 to 244 ns at tt (startup).

Noise in the model's input branches
-----------------------------------

The model's first noise sources were ``white_noise`` terms written straight into both
series input branches. Compiled by OpenVAF and run in ngspice 45, one load node then lost
its capacitance in AC (``x_n`` read 0.306 - 14.70j V where -1.890 - 0.224j V was
expected), and the differential gain was off by up to 16 dB. Noise on one side only, or a
linear transconductor, gave the right answer. Each side's noise is now a current into an
internal 1 ohm node, and that node's voltage is added in the series branch, which gives
the same density. The closed-form test in ``tests/test_model.py`` fails by 16 dB on the
old form.

Compression sweep of a starved follower
---------------------------------------

With the planted sink fault the followers run near 90 uA, and the circuit's gain had moved
by more than 6 % at -33 dBm, the second level of the sweep. No two levels were weakly
nonlinear, so the compression fit stopped and the model bench printed nothing. When the
lowest levels are not weakly nonlinear the compression bench now adds three levels 5, 10
and 15 dB below its sweep, once. The faulted circuit then reads a model IIP3 of -20.6 dBm
at tt (and 13.6 dB of gain in ac), where the intact one reads -1.9 dBm. In the clean-clone
CI run of 2026-12-21 the fault read -19.4 to -22.6 dBm over the four corners, below the
-20 dBm of the ``iip3`` row at three of them, and signoff counted it caught.

Trim saturation at ff, 85 C, 1.08 V
-----------------------------------
At the crossing ff, 85 C, 1.08 V the active inductor's VSG is smallest, so the load common
mode sits highest, and the trim at 90 uA kept only 82 mV between its source-drain voltage
and its saturation voltage, against the 0.1 V that ``trim_saturation`` holds at the
sign-off corners. The trim's overdrive and its degeneration drop both fall with its
current, so the servo's reference is now 2.9 uA in place of 3.4 uA, and the trims settle
at 74 to 78 uA. At fast_hot_low the trim now keeps 0.111 V (ac, 2026-12-21). Every row
holds at the four corners and at sf, fs, slow_bcs and fast_wcs (ac, noise, loops and
startup at the corners, ac at the crossings). The cost is on the active inductor at
fast_cold, which moved from -11.8 to -13.5 % of its replica, because ``cmc`` rises with the
smaller trim VSG, while at slow_cold it moved from +11.9 to +9.0 %. NF moved by 0.03 dB at
most.

Wake-up transient at a coarse step
----------------------------------
The wake-up bench needs a tone at centre in a transient of the whole circuit over about
1 us, and at 100 steps per RF period a 700 ns run cost about 20 CPU-minutes at tt. At a
fixed step the trapezoidal rule answers a tone at f as the circuit would at
f·tan(π/N)/(π/N) for N steps a period, 0.8 % (20 MHz) high at 20 steps, so the bench sets
its tone low by that factor. The first runs at 20 steps still read the settled gain 1.8 dB
under the AC centre gain at tt and slow_hot, because the step control shortened about a
tenth of the steps and the correction holds only at a fixed step. With ``trtol=1000``
every step stays at the set one, and the settled gain agrees with AC within 0.003 dB even
at 10 steps a period. At tt the bench then read a wake-up of 194 ns at 10 steps, 189 ns at
20 and 184 ns at 100 (ngspice on the bench's deck with only the step count changed,
2026-12-21), because a coarse step slows the resonator's envelope slightly. The bench runs
at 10 steps a period, so it reads about 6 % long.

Active inductor under mismatch at ss, bcs, -40 C, 1.08 V
-------------------------------------------------------
The ``active_inductor_match`` row holds the active inductor within 15 % of its scaled
replica at the four corners. Under mismatch at ss, bcs passives, -40 C and 1.08 V it does
not: 30 samples of the first extracted core read -1.9 to +27.6 % on the p side. The ac
bench now reads both sides and holds the worse one to the row, because the n side can be
the worse (on the schematic at slow_bcs, 30 samples, the p side read -16.7 to +23.7 % and
the n side -25.7 to +30.8 %). The bench copy that reads each active inductor draws its
own mismatch, but on the schematic it read the same spread as the device itself (sigma
9.4 against 9.0 %), so the spread is the circuit's. Its common-mode part (sigma 6.6 %)
and its differential part (7.2 %) are about equal. Three attempts were made, each with
``signoff sim bench/design.toml ac --corner slow_bcs --samples 30`` on 2026-12-21.

1. The trim servo at 75 uA instead of 90 uA (note above) moved the nominal error at
   slow_bcs from +10.4 to +7.7 %. On the extracted core the worse side now reads -5.7 to
   +24.7 %. This change is kept.
2. A replica of four times the area (13.3 um at 100 uA) on an uncommitted copy of the bias
   cell cut the replica's own spread from 3.6 to 2.7 uA (sigma), and the error read -2.1
   to +24.0 % on the p side, for 0.09 mW more. It was not kept.
3. A CMFB amplifier of four times the area (pair 40 um by 0.4 um, mirror 10 um by 2 um) on
   an uncommitted copy of the input cell read -25.4 to +27.0 % on the schematic against
   -25.7 to +30.8 %, while the gain fell by 0.4 dB and the CMFB margin at fast_cold from
   71 to 55 degrees (loops). It was not kept.

The differential part comes from the input pair (the active inductor takes about two
thirds of its per-side current mismatch) and from the active inductor's own threshold,
so a tighter figure needs larger devices on the load nodes, whose capacitance the top of
the tuning range cannot afford. The case stays in ``signoff/pending``. With the bias cell
drawn and the replica read through a bench copy (below), the same command on the extracted
core and bias cell read -6.5 to +25.0 % on the worse side (p side -6.5 to +22.0 %, n side
-4.1 to +25.0 %, 2026-12-22). Gain and rejection hold in every sample.

Largest enabled input at the off bank switches
----------------------------------------------
An off bank switch has its gate at 0 V and both ends of its channel at VDD through the bias
lines, so its gate oxide carries VDD plus the load-node swing. The ``stress`` staircase
found every device of the core within the kit's ratings up to -14 dBm (one tone at centre)
at fast_cold and fast_wcs, where VDD is 1.32 V, and the off switches pass 1.65 V at
-13 dBm (``doc/crossings.rst``). That is under the -10 dBm that a BLE receiver may see.
A lower channel bias for the off switches would raise it: at fast_wcs -10 dBm needs the
off level at 1.22 V or less. A resistive divider from each switch node to ground, tried on
the extracted core in the bench, set the off channels near 0.53 V and cost 0.36 MHz at the
top of the range and 0.17 dB of gain, but it draws up to 66 uA at code 0 and 1.32 V, also
in power-down, against the 1 uA budget there. A bias that draws no current needs a new
line into the drawn core, so the bank is unchanged for now and the datasheet states the
-14 dBm limit.

Bias cell drawn: its replica probe and its faults
-------------------------------------------------
Once ``signoff/baw_lna.toml`` gave ``lna_bias`` its layout, every bench simulated its
extraction, whose devices have no names. The ``ac`` bench read the CM reference replica
through ``@n.xdut.xbias.xmai_r``, so it now reads a bench copy of the replica held at
``vref``, as it already did for the core's devices. At tt the figures were the same to
five digits (``i_ai_error_pct`` -4.0995 %). A copy draws its own mismatch, so under
mismatch ``i_ai_error_pct`` now also holds the copy's offset against the replica.

The two planted faults in the bias cell were patches to ``cells/lna_bias.spice`` alone,
which stopped reaching the simulation for the same reason. Each now changes the layout
script as well: the sink's bias diode drawn at the sink's width and fingers, and the cmc
pull-up drawn with its drain left open. ``signoff extract`` matched both patched cells, and
at tt the sink fault read an IIP3 of -20.5 dBm (``model``) and the pull-up fault an off
current of 9.2 uA (``powerdown``), as before.

cmc wiring in the first macro
-----------------------------
In the first macro layout the bias lines ran down to the core in Metal2 lanes at a 0.8 um
pitch, and the macro added about 36 fF to ``cmc`` over the 19.2 fF of its three pieces in
the cells' own extractions, close to the 50 fF that it may add. Spacing the ``cmc`` lane
2 um from its neighbours cut the addition to 19.0 fF (38.2 fF on the net in all), so most
of it had been coupling to the neighbouring bias lanes.

Run time of the sign-off benches
--------------------------------

signoff stops a bench command after 30 minutes, and CI has to finish on a two-core machine
inside 7200 s, so ``.ci/run`` must stay under 10000 CPU-seconds. Timed with
``/usr/bin/time -f "%U %S %e" signoff sim signoff/baw_lna.toml BENCH --corner CORNER
--samples 0`` on 2026-12-21, before the power-down cells were added, ``tran`` took 905
CPU-seconds at tt and ``model`` 828 at tt and 891 at slow_hot. At slow_hot the transient of
``tran`` alone took 1200 CPU-seconds (its deck run in ngspice outside signoff, without the
centre search). There were three causes.

- ``tran`` simulated 300 ns of settling and a 200 ns window at 150 steps per RF period,
  184000 time points at about 4.5 ms each.
- ``model`` swept ten compression levels of 83 ns through the extracted core, although
  the cubic comes from the lowest four or five. The higher levels only served the record
  figures (P1dB, the follower's own P1dB and the levels at which the follower and the sink
  leave saturation).
- Every command bench starts with the centre search, 32 codes of 561 AC points. The AC
  points cost little (0.2 s a code). A ``reset`` re-read the extracted netlist for each
  code (0.8 s), and each operating point was found from scratch, a direct Newton
  iteration that failed at every code and then 300 to 500 iterations of gmin stepping, so
  a search took 60 to 70 s. ``ac`` runs it in each of its 30 mismatch samples as well.

The fixes are these.

- The centre search finds one operating point at the middle code by gmin stepping and
  gives it to every code as nodesets, and it alters the five code-bit sources in place
  instead of a reset. A code then converges in about 15 Newton iterations. Over all codes
  the gains agree with the old search within 4e-7 dB (tt, slow_hot and a mismatch sample
  at tt), and ``ac`` printed the same figures. A coarse and a fine pass of AC points would
  not have helped, since every AC sweep solves its operating point again.
- ``tran`` settles for 200 ns and reads a 20 ns window at 120 steps per period, with KLU,
  which was about a fifth faster than the default solver on a 15 ns piece. The output
  envelope rises with a time constant of 42 ns at tt and slow_hot and 49 ns at slow_cold.
  Against the 500 ns record at 150 steps it is 0.05 dB short of its final value at 200 ns
  and 0.003 dB at 300 ns, at tt and at slow_hot. At N steps per period the trapezoidal
  rule also makes a tone at f see the circuit's response at about f (1 + (pi/N)^2 / 3).
  On the AC response of the centre code that costs 0.03 to 0.04 dB at 150 steps, nearly
  all of the agreement figure before, and 0.08 to 0.11 dB at 120. ``tran_ac_error_db``
  read 0.115, 0.171, 0.115 and 0.124 dB at tt, slow_cold, slow_hot and fast_cold, against
  0.037 to 0.048 dB in the clean-clone CI run of 2026-12-21 and the 0.3 dB of its row. The
  bench also prints ``envelope_change_db``, the gain of the window's second half over its
  first (0.009 to 0.016 dB).
- ``model`` runs the compression levels two at a time from the lowest and stops at the
  first level whose gain has left the weak range of the cubic fit, so the fit uses exactly
  the levels of the whole sweep. A level that the cubic predicts past that range runs by
  itself. At tt and fast_cold that is six levels, at the slow corners five, and with the
  planted sink fault five (-40 and -33 dBm, then the three levels below them). The level
  runs use KLU, which read the same gains as the default solver within 3e-10, 30 steps
  per period in place of 40 and 60 ns of settling in place of 80. The steps moved the
  cubic IIP3 by 0.007 dB at tt. The shorter settling reads it 0.10 dB lower, and the
  model's ``iip3_dbm`` at tt went from -1.639 to -1.745 dBm on the circuit with the
  power-down cells, on the safe side of the settled value. With the sink fault the model
  still reads -20.5 dBm at tt, under the -20 dBm of ``iip3``. The record figures of the
  higher levels now come from the ``compression`` bench alone, a design run.

The figures after are from the same command on this branch on 2026-12-21, on the circuit
with the power-down cells. At tt, ``tran`` and ``model`` were timed with a first form of
the new search that went straight to gmin stepping and took about 15 s longer. At slow_cold
and fast_cold they were timed only before the power-down cells were added, with 80 ns of
compression settling, and ``tran`` at tt then took 382 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (CPU-s)
     - After (CPU-s)
   * - ac
     - tt
     - 64
     - 35
   * - ac
     - slow_hot
     - 65
     - 34
   * - tran
     - tt
     - 905
     - 371
   * - tran
     - slow_hot
     - 1200 (transient alone)
     - 319
   * - tran
     - slow_cold, fast_cold
     - not timed
     - 317, 299
   * - model
     - tt
     - 828
     - 328
   * - model
     - slow_hot
     - 891
     - 268
   * - model
     - slow_cold, fast_cold
     - not timed
     - 371, 375 (80 ns)
   * - model with the sink fault
     - tt
     - not timed
     - 289

The machine was shared, with a load average of 3 to 15, and identical decks took up to
twice as long in one run as in another (the ``sparam`` bench's decks after its search,
58 s in one run and 104 s in another).

From these figures a whole ``.ci/run`` comes to about 8800 CPU-seconds. The clean-clone
``.ci/run`` of 2026-12-21 on the final design measured 8233 CPU-seconds for its children
(bash ``times``) and 1459 s of wall time on this 8-core machine, with nothing else running.
An earlier clean-clone run of a slightly older commit, made beside 6 other ngspice processes, measured 9899
CPU-seconds and 2661 s, so the margin under 10000 CPU-seconds is thin on a loaded machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - CPU-s each
     - CPU-s
   * - ``ac`` (four corners, 30 samples at tt, the CMFB fault at four corners)
     - 38
     - 35
     - 1330
   * - ``ac`` of signoff/lna_core.toml
     - 4
     - 35
     - 140
   * - ``noise``, ``sparam`` and ``loops`` at four corners, ``power`` at tt
     - 13
     - 46, 141, 20, 22
     - 850
   * - ``startup`` at four corners
     - 4
     - 187
     - 750
   * - ``powerdown`` at four corners and with its fault
     - 8
     - 13
     - 110
   * - ``wakeup`` at four corners
     - 4
     - 329
     - 1320
   * - ``tran`` at four corners
     - 4
     - 382
     - 1530
   * - ``model`` at four corners
     - 4
     - 375
     - 1500
   * - ``model`` with the sink fault at four corners
     - 4
     - 289
     - 1160
   * - ``make gmid``, pytest, ``make layout``, drc, lvs and pex
     -
     -
     - 60

The counts follow signoff/baw_lna.toml and signoff/lna_core.toml, and each bench is counted
at the largest figure measured for it at any corner. ``noise`` and ``sparam`` are their
figures at tt with the first, slower form of the new search and before the power-down
cells, ``loops``, ``power`` and ``startup`` their figures at tt before, and ``powerdown``
and ``wakeup`` were timed at tt with this branch. ``make setup`` and the layout fault of
signoff/lna_core.toml were not timed. By the same counts the old benches came to about
17000 CPU-seconds before the power-down rows, with ``tran`` at 1265 (its slow_hot transient
and a 65 s search) and the model fault, not timed then, taken as the model bench and its
three extra levels (1070).

``make typical`` now runs its ten benches in one ``signoff sim`` call with
``-j $(CORES)``, which defaults to the machine's cores. ``make typical CORES=1`` took
1590 CPU-seconds and 1493 s of wall time on 2026-12-21 under a load average of 10 to 15,
with signoff running some benches side by side even at one core. On this machine's eight
cores with nothing else running, ``make typical`` on a clean clone took 335 s of wall time
and 1458 CPU-seconds (``/usr/bin/time``, 2026-12-21).

Layouts built side by side
--------------------------
With both bias faults patching the layout, three faults of ``signoff/baw_lna.toml`` ran
``make layout`` at once in their copies of the project, and in one clean-clone CI run the
CMFB fault's build stopped while loading the kit's PCells ("No such file or directory" on
``ptap1_code.py``). The kit's PCell library preprocesses each module to a fixed name in the
temporary folder and deletes it after loading, so one build can delete the file that
another is loading. ``make layout`` now gives each tree its own temporary folder
(``build/tmp``). Twelve side-by-side builds without it did not fail again, so the race is
rare, and nine with it passed.

Run time with the whole IP drawn
--------------------------------
A clean-clone ``.ci/run`` of the design above read 10067 CPU-seconds on another 8-core
machine with nothing else running, where the same commit had read 7686 to 7809 on this
one. Drawing the bias cell adds its extraction to every whole-circuit transient, and the
bias cell and the macro add two configurations. On this session's machine ``wakeup`` took
383 CPU-seconds at tt on the extracted cells, close to the 410 to 440 of the slower
machine, so a whole run would have come to about 10500. Three transients were cut, each
checked against its own agreement figure at tt and slow_cold on the extracted core and
bias cell (``signoff sim signoff/baw_lna.toml BENCH``, 2026-12-21).

- ``tran`` now runs at a fixed 10 steps a period with its tone moved by the trapezoidal
  rule's frequency factor and a large ``trtol``, as ``wakeup`` already did, and settles
  for 300 ns. It took 120 CPU-seconds a corner in place of about 430, and
  ``tran_ac_error_db`` read 0.009 dB at tt and 0.021 dB at slow_cold, against 0.115 and
  0.171 dB at 120 steps and 200 ns. At 10 steps and 200 ns of settling it read 0.082 and
  0.151 dB, most of it the envelope still rising.
- ``startup`` lets its step grow to 100 ps instead of 20 ps. It took 70 CPU-seconds a
  corner in place of about 375, and the settling time read 245.72 and 399.10 ns at tt and
  slow_cold against 245.71 and 399.09 ns.
- ``wakeup`` ends its transient 600 ns after ``en`` in place of 1110 ns, still more than
  twice the slowest wake-up. Two project rows now hold the last 100 ns of the run to a
  settled gain (``wakeup_settled``, 0.05 dB between its halves) that agrees with AC
  (``wakeup_ac_agreement``, 0.1 dB), so a wake-up too slow for the run fails them rather
  than reading short. At tt it read the same 198.4 ns, with 0.0001 dB of drift and
  0.00001 dB from AC, in about 225 CPU-seconds in place of 383.

With these cuts and the two new configurations, a clean-clone ``.ci/run`` of commit
fb6e64c on this 8-core machine, with nothing else running, took 1115 s of wall time and
5893 CPU-seconds for its children (bash ``times``). The first clean-clone run of the same
design stopped in the faults (see "Layouts built side by side") and printed no total. A
later clean-clone run of 3bda3bf, whose layout scripts draw the same GDS, took 852 s and
4528 CPU-seconds on the same machine, so the figure moves by a quarter from run to run.

Known limits
------------
These were found while designing and are not fixed yet.

- The bank adds 0.31 to 0.79 mS per side at code 31 (0.11 to 0.23 mS at the centre
  codes), well above the 0.1 mS that would keep its loss small. A wider switch lowers the
  loss but adds fixed capacitance at code 0, which pulls the top of the range down.
- An off bank switch carries VDD plus the load-node swing across its gate oxide, which
  limits the enabled input to -14 dBm at fast_cold and fast_wcs (``doc/crossings.rst``).
- Under mismatch at ss, bcs passives, -40 C and 1.08 V the worse active inductor runs
  -6.5 to +25.0 % from its replica in 30 samples (ac), beyond the 15 % held at the corners.
- The input device keeps only 12 mV above saturation in the worst of 30 mismatch samples
  at ss, bcs passives, -40 C and 1.08 V (ac, 2026-12-22).
- The plan's 0.8 V follower gate is not reachable at 0.6 mA; the gate sits at 0.92 to
  0.97 V over the corners, and the PMOS feeding its replica has 0.11 V at slow_cold.
