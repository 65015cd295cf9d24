* IF emitter-follower buffer

.subckt if_buffer in_p in_n out_p out_n vcc gnd ib

* reference diode with a PTAT overdrive on top
* The sinks see the reference gate voltage plus ib times xrover, a PTAT drop that does not
* move with rsil, so their current follows the NMOS and rises with temperature rather than
* falling as 1/R. Against the fixed 50 ohm load this holds the follower's 1/gm within 9 to
* 14 ohm over the corners, where a plain mirror of ib would give 7 to 15 ohm.
xrover ib ref gnd rsil w=1u l=330u ; 2.3 kohm, 0.23 V of overdrive at 100 uA
xmref ref ref gnd gnd sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; wide and near threshold, so ib stays under 0.95 V at ss_cold

* follower sinks
xmsinkp out_p ib gnd gnd sg13_hv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u ; 2.5 mA at tt, no wider because its drain loads the output
xmsinkn out_n ib gnd gnd sg13_hv_nmos w=320u l=0.5u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u ; as xmsinkp

* base bias stack
* The copy is cascoded from ib because its drain would otherwise follow vcc, and the
* stack current sets the sink Vds through xrdrop.
xmcascode feed ib copy gnd sg13_hv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; wide for a low Vgs, so xmcopy keeps 0.15 V or more
xmcopy copy ref gnd gnd sg13_hv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; 3/4 of xmref, 62 uA at tt with the low Vds under the cascode
xmfeed feed feed vcc vcc sg13_hv_pmos w=960u l=4u ng=48 as=188.4p ad=182.4p ps=1019u pd=978.2u ; matches xmstack
xmstack vbias feed vcc vcc sg13_hv_pmos w=960u l=4u ng=48 as=188.4p ad=182.4p ps=1019u pd=978.2u ; weak inversion, so 0.27 V of Vds at ss_cold and 1.38 V still saturates it
xmpassrep repbase gnd vbias vbias sg13_hv_pmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; xmpassp scaled by the replica current, about 1/45, to repeat its base-current drop
xqrep vbias repbase drop gnd npn13G2 Nx=1 ; replica of the follower Vbe
xrdrop drop gnd gnd rsil w=0.5u l=500u ; 6.9 kohm, sets the sink Vds near 0.3 V at tt
xcbias vcc vbias cap_cmim w=30u l=30u ; 1.35 pF, to vcc so the bases rise with a fast supply ramp

* base feeds
xmpassp base_p gnd vbias vbias sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 to 7 kohm with a few fF, where rsil would add 17 fF
xmpassn base_n gnd vbias vbias sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmpassp

* input coupling
xcinp in_p base_p cap_cmim w=26u l=26u ; 1 pF, 40 times the follower input
xcinn in_n base_n cap_cmim w=26u l=26u ; as xcinp

* followers
xqfp vcc base_p out_p gnd npn13G2 Nx=6 ; gain from a 300 ohm node is flat from Nx 6 to 10, and 6 has the least input capacitance
xqfn vcc base_n out_n gnd npn13G2 Nx=6 ; as xqfp

.ends if_buffer
