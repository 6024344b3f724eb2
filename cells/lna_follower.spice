* Feedback source follower from the load nodes to the mixer input

.subckt lna_follower x_p x_n out_p out_n vgf vsink fb_o_p fb_i_p fb_o_n fb_i_n vdd vss
xp x_p out_p vgf vsink fb_o_p fb_i_p vdd vss lna_follower_side
xn x_n out_n vgf vsink fb_o_n fb_i_n vdd vss lna_follower_side
.ends lna_follower

.subckt lna_follower_side x out vgf vsink fb_o fb_i vdd vss

* input coupling
* 1.0 pF, large against the 55 fF that one side presents at x
xcc x coupled cap_cmim w=26u l=26u
* 8.4 kohm, 8 ns with the coupling cap, and its 0.12 mS offsets part of the negative input conductance
xrg vgf coupled vss rhigh w=0.5u l=2.5u
* 40 ohm gate stopper, a third of the noise that 127 ohm made
* The least load-node conductance without the resonator stays at 0.96 mS or more (loops, extracted).
xrs coupled gate vss rppd w=8u l=1u

* follower
* gm/ID 12 to 14 at 0.5 to 0.67 mA (10 to 13 uA/um, L 0.13), wide enough to hold vgf
* at 0.97 V at ss 1.08 V -40 C, narrow to keep its load on x near 45 fF
* body on the substrate, because Magic cannot extract an isolated well
xmf drain gate out vss sg13_lv_nmos w=50u l=0.13u ng=10 as=9.35p ad=9.35p ps=61.36u pd=61.36u
* 450 ohm, drain at 0.81 V at ss 1.08 V, loop gain about 2 below 1 GHz
xr3 vdd drain vss rppd w=2u l=3.2u

* feedback to the sink gate
* 200 fF, 0.76 of the drain signal reaches the sink gate
xc3 drain fb_o cap_cmim w=11.5u l=11.5u
* 49 kohm, 11 ns with the feedback cap and sink gate
xr5 vsink fb_i vss rhigh w=0.5u l=15u

* sink
* gm/ID 11 at 0.55 mA (17 uA/um), gm 5.6 to 7.4 mS, Vdsat 0.19 V at its 0.35 V drain
xms out fb_i vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=42.12u pd=42.12u

.ends lna_follower_side
