* LNA load: PMOS active inductors, load resistors and CMFB trims

.subckt lna_load x_p x_n cmc_i vdd vss

* active inductor, 0.15 mA at gm/ID 13, gm 1.65 to 2.0 mS over the corners
* 20 kohm gate resistor and 38 fF gate-source cap: about 0.06 mS of loss at 2.45 GHz,
* a quarter of what 5.2 kohm gave, for little inductance lost

xmai_p x_p ga_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.3p ad=4.3p ps=28.4u pd=28.4u
xmai_n x_n ga_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.3p ad=4.3p ps=28.4u pd=28.4u
xrai_p x_p ga_p vss rppd w=0.5u l=39u
xrai_n x_n ga_n vss rppd w=0.5u l=39u
xcai_p ga_p vdd cap_cmim w=5u l=5u
xcai_n ga_n vdd cap_cmim w=5u l=5u

* load resistors, 730 ohm, 0.74 to 0.82 mA each across the active inductor's VSG
* They carry most of the pair current and set the peak load in place of a shunt.
xrl_p vdd x_p vss rppd w=4u l=11u
xrl_n vdd x_n vss rppd w=4u l=11u

* CMFB trim, 75 uA at gm/ID 6.6 (6.3 uA/um at L 0.5), with 0.8 kohm of degeneration
* lna_bias servos the pair current so that the trim stays at its set value at every
* corner. The degeneration drops 70 mV, halves the trim's noise and keeps cmc near the
* CMFB amplifier's balanced output, where its offset is small.
xmtrim_p x_p cmc_i st_p vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.0p ad=2.0p ps=14.7u pd=14.7u
xmtrim_n x_n cmc_i st_n vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=2.0p ad=2.0p ps=14.7u pd=14.7u
xrst_p vdd st_p vss rppd w=2u l=5.6u
xrst_n vdd st_n vss rppd w=2u l=5.6u

* cross-coupled pair, 32 uA each at the active inductor's density, -0.35 mS per side
* It wins back the follower's body-effect loss for 13 fF on each load node.
xmx_p x_p x_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmx_n x_n x_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends lna_load
