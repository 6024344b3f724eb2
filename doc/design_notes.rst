Design notes
============

Each note is a failure met while building the first transistor cut, with its cause and the
fix that is now in the cells or benches. Figures are from ``signoff sim`` runs of the named
bench at the named corner on the schematic.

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
A 127 ohm stopper brings slow_hot to 6.94 dB, and the least load-node conductance stays
above 1.3 mS at every corner (loops).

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
period. The whole-circuit transient, at a loaded Q near 300, stays at 150 steps and agrees
with AC within 0.03 dB at tt.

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

Known limits of the first cut
-----------------------------
These were found while sizing the blocks and are not fixed yet.

- The bank adds 0.31 to 0.79 mS per side at code 31 (0.11 to 0.23 mS at the centre
  codes), well above the 0.1 mS that would keep its loss small. A wider switch lowers the
  loss but adds fixed capacitance at code 0, which pulls the top of the range down.
- The fixed capacitance per load node is well above the plan's 250 fF, since the bank
  alone adds about 115 fF at code 0 and the follower 55 fF. The top of the tuning range
  at slow_hot is 2450.6 MHz, so any capacitance that layout adds must be won back.
- The bleed is the largest noise source (1.1 of the noise factor at tt, 1.4 at slow_hot),
  which leaves NF at 7.0 dB at slow_hot against 7.5 dB.
- An off bank switch sees VDD plus the signal swing across its gate oxide, about 1.41 V
  at fast_cold at the IIP3 test levels. Device voltages are not checked by any bench.
- The plan's 0.8 V follower gate is not reachable at 0.6 mA; the gate sits at 0.84 to
  0.97 V over the corners, and the PMOS feeding its replica has 0.12 V at slow_cold.
- The follower's isolated-well model can start the first operating-point solve in a false
  state with the output below ground. A ``.nodeset`` inside the follower cell starts it
  near the real solution, and every deck that includes the cell relies on it.
