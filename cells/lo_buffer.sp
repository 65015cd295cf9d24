* CML LO buffer

.subckt lo_buffer lo_p_in lo_n_in lo_p lo_n peak_p peak_n vcc gnd ib

* input coupling
xcin_p lo_p_in base_p cap_cmim w=15u l=15u ; 340 fF against about 25 fF of base
xcin_n lo_n_in base_n cap_cmim w=15u l=15u ; as xcin_p
* Long rsil resistors are drawn as straight segments in series, because a snaked rsil does not
* extract. Each joint adds 18 ohm of end resistance (1.34 um of body), and the segments are
* shortened by that much to keep every resistor at its single-device value.
xrbase_p_1 base_p base_p_1 gnd rsil w=0.5u l=7.23u ; seventeen segments of 7.23 um, 2.0 kohm, light load on the LO balun
xrbase_p_2 base_p_1 base_p_2 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_3 base_p_2 base_p_3 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_4 base_p_3 base_p_4 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_5 base_p_4 base_p_5 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_6 base_p_5 base_p_6 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_7 base_p_6 base_p_7 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_8 base_p_7 base_p_8 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_9 base_p_8 base_p_9 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_10 base_p_9 base_p_10 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_11 base_p_10 base_p_11 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_12 base_p_11 base_p_12 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_13 base_p_12 base_p_13 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_14 base_p_13 base_p_14 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_15 base_p_14 base_p_15 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_16 base_p_15 base_p_16 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_p_17 base_p_16 vbias gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_1 base_n base_n_1 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_2 base_n_1 base_n_2 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_3 base_n_2 base_n_3 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_4 base_n_3 base_n_4 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_5 base_n_4 base_n_5 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_6 base_n_5 base_n_6 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_7 base_n_6 base_n_7 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_8 base_n_7 base_n_8 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_9 base_n_8 base_n_9 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_10 base_n_9 base_n_10 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_11 base_n_10 base_n_11 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_12 base_n_11 base_n_12 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_13 base_n_12 base_n_13 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_14 base_n_13 base_n_14 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_15 base_n_14 base_n_15 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_16 base_n_15 base_n_16 gnd rsil w=0.5u l=7.23u ; as xrbase_p_1
xrbase_n_17 base_n_16 vbias gnd rsil w=0.5u l=7.23u ; as xrbase_p_1

* switching pair
* Every HBT is the kit's fixed npn13G2 cell (emitter 0.07 x 0.9 um), repeated for larger devices.
* Eight unit cells a side, common-centroid in two rows. The pair's offset sets the LO's
* second harmonic at the quad bases, and the 2LO - RF image follows it dB for dB: with two
* cells a side one mismatch sample put the image at -29 dBc.
xq9_1 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; eight unit cells a side, 0.19 mA each when fully on
xq9_2 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq9_3 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq9_4 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq9_5 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq9_6 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq9_7 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq9_8 lo_n base_p emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_1 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_2 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_3 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_4 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_5 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_6 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_7 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1
xq10_8 lo_p base_n emit gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq9_1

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
xrbias_top_1 vbias lo_top_1 gnd rsil w=0.5u l=24.40u ; fourteen segments of 24.40 um, 4.87 kohm, 0.31 of the bottom chain
xrbias_top_2 lo_top_1 lo_top_2 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_3 lo_top_2 lo_top_3 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_4 lo_top_3 lo_top_4 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_5 lo_top_4 lo_top_5 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_6 lo_top_5 lo_top_6 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_7 lo_top_6 lo_top_7 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_8 lo_top_7 lo_top_8 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_9 lo_top_8 lo_top_9 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_10 lo_top_9 lo_top_10 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_11 lo_top_10 lo_top_11 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_12 lo_top_11 lo_top_12 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_13 lo_top_12 lo_top_13 gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_top_14 lo_top_13 lo_mb gnd rsil w=0.5u l=24.40u ; as xrbias_top_1
xrbias_bottom_1 lo_mb lo_bottom_1 gnd rsil w=0.5u l=24.67u ; forty-four segments of 24.67 um, 15.5 kohm, 50 uA through the divider
xrbias_bottom_2 lo_bottom_1 lo_bottom_2 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_3 lo_bottom_2 lo_bottom_3 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_4 lo_bottom_3 lo_bottom_4 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_5 lo_bottom_4 lo_bottom_5 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_6 lo_bottom_5 lo_bottom_6 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_7 lo_bottom_6 lo_bottom_7 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_8 lo_bottom_7 lo_bottom_8 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_9 lo_bottom_8 lo_bottom_9 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_10 lo_bottom_9 lo_bottom_10 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_11 lo_bottom_10 lo_bottom_11 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_12 lo_bottom_11 lo_bottom_12 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_13 lo_bottom_12 lo_bottom_13 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_14 lo_bottom_13 lo_bottom_14 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_15 lo_bottom_14 lo_bottom_15 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_16 lo_bottom_15 lo_bottom_16 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_17 lo_bottom_16 lo_bottom_17 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_18 lo_bottom_17 lo_bottom_18 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_19 lo_bottom_18 lo_bottom_19 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_20 lo_bottom_19 lo_bottom_20 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_21 lo_bottom_20 lo_bottom_21 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_22 lo_bottom_21 lo_bottom_22 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_23 lo_bottom_22 lo_bottom_23 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_24 lo_bottom_23 lo_bottom_24 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_25 lo_bottom_24 lo_bottom_25 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_26 lo_bottom_25 lo_bottom_26 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_27 lo_bottom_26 lo_bottom_27 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_28 lo_bottom_27 lo_bottom_28 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_29 lo_bottom_28 lo_bottom_29 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_30 lo_bottom_29 lo_bottom_30 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_31 lo_bottom_30 lo_bottom_31 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_32 lo_bottom_31 lo_bottom_32 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_33 lo_bottom_32 lo_bottom_33 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_34 lo_bottom_33 lo_bottom_34 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_35 lo_bottom_34 lo_bottom_35 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_36 lo_bottom_35 lo_bottom_36 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_37 lo_bottom_36 lo_bottom_37 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_38 lo_bottom_37 lo_bottom_38 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_39 lo_bottom_38 lo_bottom_39 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_40 lo_bottom_39 lo_bottom_40 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_41 lo_bottom_40 lo_bottom_41 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_42 lo_bottom_41 lo_bottom_42 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_43 lo_bottom_42 lo_bottom_43 gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_bottom_44 lo_bottom_43 lo_me gnd rsil w=0.5u l=24.67u ; as xrbias_bottom_1
xrbias_ptat_1 lo_me lo_ptat_1 gnd rsil w=0.5u l=24.00u ; four segments of 24.00 um, 1.36 kohm at 100 uA, the PTAT part that cancels the Vbe slope
xrbias_ptat_2 lo_ptat_1 lo_ptat_2 gnd rsil w=0.5u l=24.00u ; as xrbias_ptat_1
xrbias_ptat_3 lo_ptat_2 lo_ptat_3 gnd rsil w=0.5u l=24.00u ; as xrbias_ptat_1
xrbias_ptat_4 lo_ptat_3 gnd gnd rsil w=0.5u l=24.00u ; as xrbias_ptat_1
xcbias vcc vbias cap_cmim w=26u l=26u ; 1 pF to vcc, holds the base bias against rectification and lifts it with a fast supply ramp

.ends lo_buffer
