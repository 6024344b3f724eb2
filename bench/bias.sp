LNA bias cell alone: the follower sink line into a bench copy of one sink finger

xbias ibias en cmc vg vcas vref vbp vgf vsink vdd 0 lna_bias

vdd vdd 0 {vdd}
ibias vdd ibias 50u
ren vdd en 10k

* The trim servo closes its loop through the core's CMFB, so with cmc held here it runs
* open and vg and vcas go wherever the integrator ends. cmc sits near where the CMFB
* holds the trims.
vcmc cmc_hold 0 {vdd-0.7}
rcmc cmc_hold cmc 10k

* one finger of each core device on the lines: input pair and cascode, follower, sink
xmin in_d vg 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.2p ad=1.2p ps=7.7u pd=7.7u
xmcas vdd vcas in_d 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.7u pd=5.7u
xmf vdd vgf out 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xmfs out vsink 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u

* the sink finger measured at the follower output's 0.35 V
xms sink vsink 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
vmeasure sink 0 0.35

.control
set num_threads=1
op
let sink_ua = -i(vmeasure)*1e6
let follower_out_v = v(out)
echo "sink_ua = $&sink_ua"
echo "follower_out_v = $&follower_out_v"
.endc
.end
