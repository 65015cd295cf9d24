* CML LO buffer

.subckt lo_buffer lo_p_in lo_n_in lo_p lo_n peak_p peak_n vcc gnd ib

* input coupling
xcin_p lo_p_in base_p cap_cmim w=15u l=15u ; 340 fF against about 25 fF of base
xcin_n lo_n_in base_n cap_cmim w=15u l=15u ; as xcin_p
xrbase_p base_p vbias gnd rsil w=0.5u l=144.4u ; 2.0 kohm, light load on the LO balun
xrbase_n base_n vbias gnd rsil w=0.5u l=144.4u ; as xrbase_p

* switching pair
* Every HBT is the kit's fixed npn13G2 cell (emitter 0.07 x 0.9 um), repeated for larger devices.
xq9_1 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; two unit cells a side, 1.5 mA each when fully on, under peak-fT current
xq9_2 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_1 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_2 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1

* loads
xrload_p lo_p peak_p gnd rsil w=4u l=56u ; 100 ohm, 0.38 V peak differential at the quad bases at tt
xrload_n lo_n peak_n gnd rsil w=4u l=56u ; as xrload_p

* tail
xmref ib ib gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 0.84 V at ss_cold, under the 1.0 V the bias outputs need
xcib ib gnd cap_cmim w=20u l=20u ; 0.6 pF filter on the tail gate
xmtail emit ib gnd gnd sg13_hv_nmos w=1400u l=0.5u ng=140 as=269p ad=266p ps=1474u pd=1453u ; 35 times xmref, 3.0 mA at 0.24 V, about 0.5 pF that sees only 32 GHz under a differential drive

* base bias
xmturn gate_p ib gnd gnd sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches xmref, 100 uA
xmpref gate_p gate_p vcc vcc sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; wide for 1.0 V Vsg at ss_cold
xmpbias vbias gate_p vcc vcc sg13_hv_pmos w=200u l=2u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; as xmpref

* base reference
* A Vbe multiplier on a PTAT foot: 0.31 Vbe plus 0.14 V of I R holds the tail Vds at 0.23 to
* 0.26 V with the LO off from -40 to 105 C, where a diode over a plain resistor gave a PTAT drop.
xqbias vbias lo_mb lo_me gnd npn13G2 Nx=1 le=0.9u we=0.07u ; one unit cell near 50 uA
xrbias_top vbias lo_mb gnd rsil w=0.5u l=359u ; 4.87 kohm, 0.31 of xrbias_bottom
xrbias_bottom lo_mb lo_me gnd rsil w=0.5u l=1143u ; 15.5 kohm, 50 uA through the divider
xrbias_ptat lo_me gnd gnd rsil w=0.5u l=100u ; 1.36 kohm at 100 uA, the PTAT part that cancels the Vbe slope
xcbias vcc vbias cap_cmim w=26u l=26u ; 1 pF to vcc, holds the base bias against rectification and lifts it with a fast supply ramp

.ends lo_buffer
