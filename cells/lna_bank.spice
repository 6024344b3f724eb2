* Five-bit switched cap_cmim bank across the load nodes

.subckt lna_bank x_p x_n b0 b1 b2 b3 b4 vdd vss

* Bits, b4 the MSB
xbit0 x_p x_n b0 vdd vss lna_bank_bit units=1 fingers=1
xbit1 x_p x_n b1 vdd vss lna_bank_bit units=2 fingers=2
xbit2 x_p x_n b2 vdd vss lna_bank_bit units=4 fingers=4
xbit3 x_p x_n b3 vdd vss lna_bank_bit units=8 fingers=8
xbit4 x_p x_n b4 vdd vss lna_bank_bit units=16 fingers=16

.ends lna_bank

.subckt lna_bank_bit x_p x_n b vdd vss units=1 fingers=1

* Inverter pair
* minimum inverters, they drive only a static gate and the bias lines
xinv_p inv b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xinv_n inv b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u
xbuf_p gate inv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xbuf_n gate inv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=2.36u pd=2.36u

* Capacitors
* 4.6 um square unit, 32.5 fF a side, for 0.62 MHz per LSB averaged over the
* 19 MHz span (the step falls from 1.0 to 0.35 MHz as the resonance flattens)
* Bottom plate (MINUS) on the switch side, where its Metal5 load costs least.
xcap_p x_p sw_p cap_cmim w=4.6u l=4.6u m={units}
xcap_n x_n sw_n cap_cmim w=4.6u l=4.6u m={units}

* Switch
* one 5 um finger a unit at L 0.13: 124 ohm on at tt (Q near 32 with the unit)
* against 2.5 fF off at each end. A wider switch loses less but adds fixed load
* at code 0, which pulls the top of the range down.
* Source and drain areas are those of an even split of the fingers' diffusion.
xswitch sw_p gate sw_n vss sg13_lv_nmos w={fingers*5u} l=0.13u ng={fingers}
+ as={(fingers+1)*0.85p} ad={(fingers+1)*0.85p} ps={(fingers+1)*5.68u} pd={(fingers+1)*5.68u}

* Bias lines
* rhigh 0.5 um wide and 32 um long (about 100 kohm) to the inverted bit, so an
* off switch sits at VDD and an on switch at 0 V. The line is long at 2.45 GHz,
* and the graded segments let the model show its distributed loss. 100 kohm keeps
* the MSB's bias time constant near 55 ns for start-up.
xbias_p_0 sw_p bias_p_1 vss rhigh w=0.5u l=2u
xbias_p_1 bias_p_1 bias_p_2 vss rhigh w=0.5u l=4u
xbias_p_2 bias_p_2 bias_p_3 vss rhigh w=0.5u l=8u
xbias_p_3 bias_p_3 inv vss rhigh w=0.5u l=18u
xbias_n_0 sw_n bias_n_1 vss rhigh w=0.5u l=2u
xbias_n_1 bias_n_1 bias_n_2 vss rhigh w=0.5u l=4u
xbias_n_2 bias_n_2 bias_n_3 vss rhigh w=0.5u l=8u
xbias_n_3 bias_n_3 inv vss rhigh w=0.5u l=18u

.ends lna_bank_bit
