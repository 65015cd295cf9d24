* IF emitter-follower buffer

.subckt if_buffer in_p in_n out_p out_n vcc gnd ib

* reference diode
xrover ib ref gnd rsil w=1u l=330u ; 2.3 kohm, lifts the cascode gate 0.23 V above ref at 100 uA
xmref ref ref gnd gnd sg13_hv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; wide and near threshold, so ib stays under 0.95 V at ss_cold

* copy of ib with its PTAT drop
* The copy current through xrset puts setgate a PTAT drop below the diode gate, so xmsinkfeed
* runs with that drop as overdrive. Its current then follows the PMOS and rises with
* temperature rather than falling as 1/R, which holds the follower's 1/gm within 9 to 13 ohm
* against the fixed 50 ohm load over the corners.
xmcascode setgate ib copy gnd sg13_hv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; wide for a low Vgs, so xmcopy keeps 0.15 V or more
xmcopy copy ref gnd gnd sg13_hv_nmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; 3/4 of xmref, 62 uA at tt with the low Vds under the cascode
xrset feed setgate gnd rsil w=0.5u l=264u ; 3.6 kohm, 0.23 V of overdrive at tt
xmfeed feed feed vcc vcc sg13_hv_pmos w=480u l=2u ng=24 as=97.2p ad=91.2p ps=529.7u pd=489.1u ; matches xmstack

* sink reference
* The sink gate follows setgate through a 100 ns low-pass held to vcc, so on a fast supply
* ramp the sinks start after xmstack has lifted the follower bases.
xrdelay setgate sinkgate gnd rsil w=0.5u l=1150u ; 16 kohm, carries no current at rest
xcdelay vcc sinkgate cap_cmim w=58u l=58u ; 5 pF, with the 1.2 pF gate a 100 ns time constant
xmsinkfeed sink_base sinkgate vcc vcc sg13_hv_pmos w=310u l=2u ng=16 as=64.71p ad=58.9p ps=355.4u pd=316.1u ; 250 uA at tt, a tenth of a follower
xqsinkref sink_base sink_base gnd gnd npn13G2 Nx=1 ; one unit at the density of the sinks
xcsink sink_base gnd cap_cmim w=18u l=18u ; 0.5 pF, holds the sink bases against the output common mode

* follower sinks
* The sinks are HBTs because an hv NMOS sink of this current puts about 150 fF and 5 mS
* on each output at 8 GHz, which costs 0.7 dB against 50 ohm.
xqsinkp out_p sink_base gnd gnd npn13G2 Nx=10 ; ten units, about 35 fF on the output at 0.3 V
xqsinkn out_n sink_base gnd gnd npn13G2 Nx=10 ; as xqsinkp

* base bias stack
xmstack vbias feed vcc vcc sg13_hv_pmos w=480u l=2u ng=24 as=97.2p ad=91.2p ps=529.7u pd=489.1u ; weak inversion, with a gate small enough that feed falls within 50 ns of a 100 ns ramp
* The replica is a Vbe multiplier on a PTAT foot: 0.3 Vbe plus 0.11 to 0.15 V of I R holds the sink
* Vce at 0.32 to 0.35 V from -40 to 105 C, where a plain I R drop gave 0.23 V cold and 0.43 V hot.
xrreptop vbias reptap gnd rsil w=0.5u l=1726u ; 24 kohm, 0.3 of xrrepbottom
xrrepbottom reptap drop gnd rsil w=0.5u l=5800u ; 80 kohm, 10 uA through the divider
xmpassrep repbase gnd reptap reptap sg13_hv_pmos w=0.5u l=7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; repeats the base-current drop of xmpassp
xqrep vbias repbase drop gnd npn13G2 Nx=1 ; replica of the follower Vbe
xcrep vbias repbase cap_cmim w=8u l=8u ; 100 fF, turns xqrep on as soon as a fast ramp lifts vbias, because xmpassrep alone charges its base too slowly
xrdrop drop gnd gnd rsil w=0.5u l=211u ; 2.9 kohm, the PTAT part of the sink Vce
xcbias vcc vbias cap_cmim w=30u l=30u ; 1.35 pF, to vcc so the bases rise with a fast supply ramp

* base feeds
xmpassp base_p gnd vbias vbias sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 6 to 12 kohm on the mixer load with a few fF, where rsil would add 17 fF
xmpassn base_n gnd vbias vbias sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmpassp

* input coupling
xcinp in_p base_p cap_cmim w=36.5u l=36.5u ; 2 pF, 100 times the follower input
xcinn in_n base_n cap_cmim w=36.5u l=36.5u ; as xcinp

* followers
xqfp vcc base_p out_p gnd npn13G2 Nx=6 ; each added unit buys about 0.08 dB here and costs about 0.14 dB of mixer gain for its 2.2 fF of input
xqfn vcc base_n out_n gnd npn13G2 Nx=6 ; as xqfp

.ends if_buffer
