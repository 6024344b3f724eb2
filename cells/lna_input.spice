* LNA input stage: DC blocks, cascoded NMOS pair, CM sense and CMFB amplifier

.subckt lna_input g_p g_n s_p s_n x_p x_n vg vcas vref vbp cmc_o vdd vss

* DC blocks, 3 pF, four times the gate-side capacitance so the match barely sees them
xcdc_p g_p gate_p cap_cmim w=44.7u l=44.7u
xcdc_n g_n gate_n cap_cmim w=44.7u l=44.7u

* gate bias from the replica, 5 kohm: 18 ns with the gate-side capacitance, noise 2 % of the source's
xrg_p vg gate_p vss rhigh w=0.5u l=1.85u
xrg_n vg gate_n vss rhigh w=0.5u l=1.85u

* gate-source extension, 0.5 pF, brings the input Q near 1
xcgs_p gate_p s_p cap_cmim w=18.2u l=18.2u
xcgs_n gate_n s_n cap_cmim w=18.2u l=18.2u

* input pair, 15 mS near 1.1 mA (gm/ID 14 at 7.8 uA/um), L 0.13 for fT, 3.5 um fingers as in the replica
xmin_p d_p gate_p s_p vss sg13_lv_nmos w=140u l=0.13u ng=40 as=24.4p ad=24.4p ps=171u pd=171u
xmin_n d_n gate_n s_n vss sg13_lv_nmos w=140u l=0.13u ng=40 as=24.4p ad=24.4p ps=171u pd=171u

* cascodes, gm/ID 11 near 1.1 mA, narrower than the pair to keep the load node light
xmcas_p x_p vcas d_p vss sg13_lv_nmos w=100u l=0.13u ng=40 as=17.4p ad=17.4p ps=130u pd=130u
xmcas_n x_n vcas d_n vss sg13_lv_nmos w=100u l=0.13u ng=40 as=17.4p ad=17.4p ps=130u pd=130u

* CM sense, 20 kohm per side, 0.05 mS on each load node
* With the pair's gate capacitance this sets the CMFB loop's second pole, near 200 MHz.
xrcm_p x_p x_cm vss rhigh w=0.5u l=7.35u
xrcm_n x_n x_cm vss rhigh w=0.5u l=7.35u

* CMFB amplifier, PMOS pair because x_cm falls to 0.42 V at slow_cold
* x_cm drives the mirror side, so cmc_o rises with the load common mode.
* tail, 50 uA at gm/ID 18, so it keeps working with 0.15 V across it
xmtail tail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=15.3p ad=15.3p ps=96.1u pd=96.1u
* pair at gm/ID 18, L 0.2 to keep its gate capacitance small
xmcm_a dm x_cm tail vdd sg13_lv_pmos w=20u l=0.2u ng=4 as=4.3p ad=4.3p ps=28.4u pd=28.4u
xmcm_b cmc_o vref tail vdd sg13_lv_pmos w=20u l=0.2u ng=4 as=4.3p ad=4.3p ps=28.4u pd=28.4u
* mirror load, gm/ID 10 at L 1 for matching
xmld_a dm dm vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=11.4u pd=11.4u
xmld_b cmc_o dm vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=11.4u pd=11.4u

* dominant pole, 0.3 pF on top of the trim gates, puts unity gain at 12 to 20 MHz
xccmp cmc_o vdd cap_cmim w=14u l=14u

.ends lna_input
