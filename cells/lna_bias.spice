* LNA bias: mirror from the 50 uA bench current and the replicas that set the core

.subckt lna_bias ibias en cmc vg vcas vref vbp vgf vsink vdd vss

* reference, 50 uA at gm/ID 10, L 1 for mirror accuracy
xmref ibias ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.6p ad=2.6p ps=17u pd=17u

* PMOS bias diode, 25 uA in weak inversion (0.6 uA/um at L 0.5)
* Every PMOS source copies it at the same density, so the follower gate feed keeps
* working with 0.12 V across it at slow_cold.
xmn_p pdiode ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmp_d pdiode pdiode vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=54.7u pd=54.7u
* 1.2 kohm and 150 fF filter the diode's noise before it reaches the PMOS sources (0.9 GHz corner)
xrbp pdiode vbp vss rppd w=0.5u l=2u
xcbp vbp vdd cap_cmim w=10u l=10u

* input replica, two 3.5 um fingers of the pair's 40, with its cascode
* The 100 uA source feeds it and the servo sink below, which leaves it near 50 uA.
* The cascode replica gives the replica the pair's own Vds. At start-up the source
* also charges the 7 pF of DC blocks behind the gate resistors.
xmp_g vg vbp vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=29.2p ad=29.2p ps=184.2u pd=184.2u
xmrc vg vcas nrep vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.3p ad=1.3p ps=9.5u pd=9.5u
xmrg nrep vg vss vss sg13_lv_nmos w=7u l=0.13u ng=2 as=1.8p ad=1.8p ps=12.5u pd=12.5u
* 150 fF holds the replica's node against the gate-resistor currents at start-up
xcvg vg vss cap_cmim w=10u l=10u

* trim servo
* A 1/32 copy of one load trim (half its width per length, 32 times its degeneration)
* is held against a 2.9 uA reference on ntf. The capacitor on ntf integrates the
* difference and sets the current that the sink takes from the input replica, so a
* trim above its set value lowers the pair current. The trims settle at 74 to 78 uA
* over the corners, whatever VSG/R_L and the replica's offset ask of the pair.
* At 90 uA the trim kept only 82 mV above saturation at ff, 85 C, 1.08 V.
xmtrim_r ntf cmc str vdd sg13_lv_pmos w=0.75u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xrstr vdd str vss rppd w=0.5u l=45u
xmtref ntf ibias vss vss sg13_lv_nmos w=1.05u l=2u ng=1 as=0.36p ad=0.36p ps=2.78u pd=2.78u
* sink, 30 to 85 uA, 2 kohm of degeneration keeps its gm near 0.25 mS
xmts vg ntf nts vss sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=2.04p ps=14.04u pd=14.04u
xrts nts vss vss rppd w=1u l=7.5u
* 1.7 pF puts the integrator well below the 12 to 20 MHz CMFB crossing.
* It returns to a quarter-scale copy of the sink at 12.5 uA rather than to ground,
* so ntf starts near its final level at power-up.
xctf ntf nbase cap_cmim w=34u l=34u
xmp_b nbase vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=4.3p ad=4.3p ps=28.4u pd=28.4u
xmbd nbase nbase nbs vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbd nbs vss vss rppd w=0.5u l=15.4u

* cascode gate
* The diode takes a quarter of the replica's source less an eighth of the servo sink,
* 19 to 22 uA, so its current rises where the servo raises the pair current. A resistor
* in series is avoided because its drop falls with the bcs sheet resistance, just where
* the pair needs more room.
* source, the bias diode's 0.6 uA/um (gm/ID 17 at L 0.5)
xmp_c vcas vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=54.7u pd=54.7u
* sink copy at the sink's density (gm/ID 8 to 11 at L 1), 8 times its degeneration
xmcs vcas ntf ncs vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrcs ncs vss vss rppd w=0.5u l=30.8u
* Three 0.9 um devices in series act as one of L 0.39 at 22 uA/um, near gm/ID 7, whose
* overdrive grows with temperature like the input device's Vdsat. Each keeps L 0.13 so
* the stack follows the cascode's threshold over the process corners.
xmcd1 vcas vcas ncas1 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=3.16u pd=3.16u
xmcd2 ncas1 vcas ncas2 vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=3.16u pd=3.16u
xmcd3 ncas2 vcas vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=3.16u pd=3.16u
xccas vcas vss cap_cmim w=10u l=10u

* CM reference, VDD - VSG of a 1/6 replica of the active inductor at 25 uA
xmn_r vref ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmai_r vref vref vdd vdd sg13_lv_pmos w=3.33u l=0.13u ng=1 as=1.1p ad=1.1p ps=8u pd=8u
xcref vref vdd cap_cmim w=10u l=10u

* follower gate, one 5 um follower finger on 7 kohm at 50 uA, so the follower source
* sits at 0.35 V; its body is on the substrate like the follower's, so both see the same body effect
xmp_f vgf vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=96.1u pd=96.1u
xmfd vgf vgf nfs vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xrfs nfs vss vss rppd w=1u l=26.6u
xcgf vgf vss cap_cmim w=10u l=10u

* follower sink, one 4 um finger of the sink's 8 at 75 uA, an eighth of its 0.6 mA
xmp_s vsink vbp vdd vdd sg13_lv_pmos w=120u l=0.5u ng=12 as=22.1p ad=22.1p ps=137.5u pd=137.5u
xmsd vsink vsink vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xcsink vsink vss cap_cmim w=10u l=10u

* power-down, en at 0 V
* en_b for the NMOS clamps, a minimum inverter as in the bank bits
xmen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xmen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
* ibias clamp, 2 um: a reference left on holds the pin at 13 to 24 mV, far below the mirrors' threshold
xmoff_ib ibias en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Once vbp is at VDD every source here and the CMFB tail is off, so the other switches
* carry only leakage. They are 0.5 um wide, and L 0.5 keeps their own off-state leakage
* into the enabled bias lines low.
* vbp and cmc to VDD: PMOS sources, CMFB tail and trims off
xmoff_bp vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xmoff_cmc cmc en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
* vg, vcas, vgf and vsink to vss: pair, cascodes, followers and sinks off
xmoff_vg vg en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xmoff_cas vcas en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xmoff_gf vgf en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xmoff_sink vsink en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
* servo integrator clamped rather than held
* With ntf and nbase both at 0 V the capacitor between them starts empty, as after a
* supply ramp, so wake-up repeats the start-up. A held ntf would drift by leakage during
* a long power-down and wake from wherever it had got to.
xmoff_tf ntf en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xmoff_base nbase en_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
.ends lna_bias
