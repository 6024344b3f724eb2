* Bench environment of the LNA: parts that are not the IP

* BAW resonator, Butterworth-Van Dyke
* tc1 on L1 gives the uncompensated resonator's -19 ppm/K drift of fs.
.subckt baw_bvd t1 t2
c0 t1 t2 0.40p
l1 t1 m1 239.8n tc1=38e-6
c1 m1 m2 18.0f
r1 m2 t2 3.65
.ends baw_bvd

* BAW as seen from the load nodes: die pads, bond wires, resonator
.subckt baw_module x_p x_n
cpad_p x_p 0 100f
cpad_n x_n 0 100f
lwire_p x_p w_p 1n
rwire_p w_p t_p 0.51
lwire_n x_n w_n 1n
rwire_n w_n t_n 0.51
xbvd t_p t_n baw_bvd
.ends baw_module

* Off-chip coil, Q 10 at 2.45 GHz
.subckt coil a b l=1n
lcoil a m {l}
rcoil m b {1.539*l/1n}
.ends coil

* Source, noiseless 2 x 50 ohm
* port_p and port_n are the reference plane of gain and S11.
.subckt rf_source src_p src_n port_p port_n
rsrc_p src_p port_p 50 noisy=0
rsrc_n src_n port_n 50 noisy=0
.ends rf_source

* Gate coils, input pads, degeneration coils
* ls 2.7 nH sets the real part of the input (gm Ls / Cgs of the pair and its 0.5 pF
* extension, with the coils' own loss) near 50 ohm a side; lg 5.3 nH tunes the gate
* side to 2.45 GHz with it. Every bench takes these defaults.
.subckt lna_input_env port_p port_n g_p g_n s_p s_n lg=5.3n ls=2.7n
xlg_p port_p g_p coil l={lg}
xlg_n port_n g_n coil l={lg}
cpad_p g_p 0 100f
cpad_n g_n 0 100f
xls_p s_p 0 coil l={ls}
xls_n s_n 0 coil l={ls}
.ends lna_input_env

* Mixer input
.subckt mixer_load out_p out_n
cload_p out_p 0 200f
cload_n out_n 0 200f
.ends mixer_load

* Code bit through 10 kohm
.subckt code_bit drive pin
rbit drive pin 10k
.ends code_bit

* DC block in front of an S-parameter port
.subckt port_block node port
cblock node port 100p
.ends port_block
