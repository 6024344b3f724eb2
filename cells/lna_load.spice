* LNA load: PMOS active inductors, CMFB-held bleeds, differential shunt

.subckt lna_load x_p x_n cmc_i vdd vss

* active inductor, 0.15 mA at gm/ID 13, gm under 2 mS
* 5.2 kohm gate resistor and 38 fF gate-source cap: 0.5 mS of loss at 2.45 GHz
xmai_p x_p ga_p vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.3p ad=4.3p ps=28.4u pd=28.4u
xmai_n x_n ga_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.3p ad=4.3p ps=28.4u pd=28.4u
xrai_p x_p ga_p vss rppd w=0.5u l=10u
xrai_n x_n ga_n vss rppd w=0.5u l=10u
xcai_p ga_p vdd cap_cmim w=5u l=5u
xcai_n ga_n vdd cap_cmim w=5u l=5u

* bleed, about 0.9 mA at gm/ID 6, L 0.5 for lower gm than a short device
* It is kept narrow because its drain capacitance pulls the passband down.
xmbl_p x_p cmc_i vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=96.1u pd=96.1u
xmbl_n x_n cmc_i vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=96.1u pd=96.1u

* differential shunt, 1.6 kohm sets the peak load near 0.4 kohm per side
xrsh x_p x_n vss rppd w=2u l=12.3u

.ends lna_load
