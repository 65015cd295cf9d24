* Folded Gilbert mixer

.subckt mixer rf_p rf_n vb_gm fold_p fold_n lo_p lo_n if_p if_n vcc gnd ib

* gm pair Q3/Q4
* Every HBT is the kit's fixed npn13G2 cell (emitter 0.07 x 0.9 um), repeated for larger devices.
xq3_1 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; ten unit cells a side at 0.1 mA each, so rth is near 1.1 kK/W a side
xq3_2 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_3 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_4 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_5 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_6 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_7 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_8 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_9 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq3_10 fold_p rf_p emit_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_1 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_2 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_3 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_4 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_5 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_6 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_7 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_8 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_9 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1
xq4_10 fold_n rf_n emit_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq3_1

* degeneration and tail
xrdeg_p emit_p tail gnd rsil w=2u l=28.57u ; 104 ohm, gm Rdeg of 4 at 1 mA gives 7.5 mS a side
xrdeg_n emit_n tail gnd rsil w=2u l=28.57u ; as xrdeg_p
xmtail tail ib gnd gnd sg13_hv_nmos w=1600u l=1u ng=80 as=310p ad=304p ps=1671u pd=1630u ; twenty times xmref, 2.0 mA, its drain sees only common mode

* gm base bias under vcc
* The gm bases hang a fraction of a Vbe under vcc, so Q3/Q4 keep the same Vcb when the supply moves.
* With ground-referenced bases their Vcb followed vcc, and the change in their Cbc and transit
* time turned G1 by -0.22 degrees on a 50 mV step.
* Long rsil resistors here and below are drawn as straight segments in series. Each joint
* adds two end resistances (18 ohm at w = 0.5 um), so the segments are about 1.3 um shorter
* per joint than an even split, and each chain keeps the resistance of one full-length device.
xqvb vcc vcc vb_diode gnd npn13G2 Nx=1 le=0.9u we=0.07u ; one unit cell near 50 uA
xrvb_top_1 vcc vb_top_1 gnd rsil w=0.5u l=42.34u ; 1.76 kohm, 0.22 of the divider, so Q3/Q4 see about 0.17 V of Vcb, drawn as 3 straight segments of 42.34 um
xrvb_top_2 vb_top_1 vb_top_2 gnd rsil w=0.5u l=42.34u ; as xrvb_top_1
xrvb_top_3 vb_top_2 vb_gm gnd rsil w=0.5u l=42.34u ; as xrvb_top_1
xrvb_mid_1 vb_gm vb_mid_1 gnd rsil w=0.5u l=44.775u ; 1.86 kohm, sets vb_cas so xmturn sits at the Vds of xmref, drawn as 3 straight segments of 44.775 um
xrvb_mid_2 vb_mid_1 vb_mid_2 gnd rsil w=0.5u l=44.775u ; as xrvb_mid_1
xrvb_mid_3 vb_mid_2 vb_cas gnd rsil w=0.5u l=44.775u ; as xrvb_mid_1
xrvb_bottom_1 vb_cas vb_bottom_1 gnd rsil w=0.5u l=45u ; 4.38 kohm, divider of 8 kohm draws 96 uA, drawn as 7 straight segments of 45 um
xrvb_bottom_2 vb_bottom_1 vb_bottom_2 gnd rsil w=0.5u l=45u ; as xrvb_bottom_1
xrvb_bottom_3 vb_bottom_2 vb_bottom_3 gnd rsil w=0.5u l=45u ; as xrvb_bottom_1
xrvb_bottom_4 vb_bottom_3 vb_bottom_4 gnd rsil w=0.5u l=45u ; as xrvb_bottom_1
xrvb_bottom_5 vb_bottom_4 vb_bottom_5 gnd rsil w=0.5u l=45u ; as xrvb_bottom_1
xrvb_bottom_6 vb_bottom_5 vb_bottom_6 gnd rsil w=0.5u l=45u ; as xrvb_bottom_1
xrvb_bottom_7 vb_bottom_6 vb_diode gnd rsil w=0.5u l=45u ; as xrvb_bottom_1
xrvb_load_1 vb_diode vb_load_1 gnd rsil w=0.5u l=43.955u ; 4.9 kohm, 150 uA for the diode and the divider, drawn as 8 straight segments of 43.955 um
xrvb_load_2 vb_load_1 vb_load_2 gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xrvb_load_3 vb_load_2 vb_load_3 gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xrvb_load_4 vb_load_3 vb_load_4 gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xrvb_load_5 vb_load_4 vb_load_5 gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xrvb_load_6 vb_load_5 vb_load_6 gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xrvb_load_7 vb_load_6 vb_load_7 gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xrvb_load_8 vb_load_7 gnd gnd rsil w=0.5u l=43.955u ; as xrvb_load_1
xcvb vb_gm gnd cap_cmim w=30u l=30u ; 1.35 pF, grounds the centre tap at 24 GHz

* fold coupling
xcfold_p fold_p quad_p cap_cmim w=26u l=26u ; 1 pF, 6.6 ohm at 24 GHz against the quad's 40 ohm
xcfold_n fold_n quad_n cap_cmim w=26u l=26u ; as xcfold_p

* switching quad Q5 to Q8
* Q5 and Q8 (base_p) are A, Q6 and Q7 (base_n) are B in the ABBA over BAAB placement.
xq5_1 if_p base_p quad_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; two unit cells a device for the common-centroid rows, 0.25 mA each at rest
xq5_2 if_p base_p quad_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1
xq6_1 if_n base_n quad_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1
xq6_2 if_n base_n quad_p gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1
xq7_1 if_p base_n quad_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1
xq7_2 if_p base_n quad_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1
xq8_1 if_n base_p quad_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1
xq8_2 if_n base_p quad_n gnd npn13G2 Nx=1 le=0.9u we=0.07u ; as xq5_1

* IF loads
xrl_p_1 vcc l_p_1 gnd rsil w=1.5u l=20.277u ; 300 ohm, narrow to keep its own capacitance off the 8 GHz pole, drawn as 3 straight segments of 20.277 um
xrl_p_2 l_p_1 l_p_2 gnd rsil w=1.5u l=20.277u ; as xrl_p_1
xrl_p_3 l_p_2 if_p gnd rsil w=1.5u l=20.277u ; as xrl_p_1
xrl_n_1 vcc l_n_1 gnd rsil w=1.5u l=20.277u ; as xrl_p, drawn as 3 straight segments of 20.277 um
xrl_n_2 l_n_1 l_n_2 gnd rsil w=1.5u l=20.277u ; as xrl_n_1
xrl_n_3 l_n_2 if_n gnd rsil w=1.5u l=20.277u ; as xrl_n_1

* LO coupling
xclo_p lo_p base_p cap_cmim w=13u l=13u ; 250 fF against about 30 fF of quad bases
xclo_n lo_n base_n cap_cmim w=13u l=13u ; as xclo_p
xrbase_p_1 base_p base_p_1 gnd rsil w=0.5u l=35.095u ; 2.0 kohm, light load on the LO buffer at 16 GHz, drawn as 4 straight segments of 35.095 um
xrbase_p_2 base_p_1 base_p_2 gnd rsil w=0.5u l=35.095u ; as xrbase_p_1
xrbase_p_3 base_p_2 base_p_3 gnd rsil w=0.5u l=35.095u ; as xrbase_p_1
xrbase_p_4 base_p_3 vquad gnd rsil w=0.5u l=35.095u ; as xrbase_p_1
xrbase_n_1 base_n base_n_1 gnd rsil w=0.5u l=35.095u ; as xrbase_p, drawn as 4 straight segments of 35.095 um
xrbase_n_2 base_n_1 base_n_2 gnd rsil w=0.5u l=35.095u ; as xrbase_n_1
xrbase_n_3 base_n_2 base_n_3 gnd rsil w=0.5u l=35.095u ; as xrbase_n_1
xrbase_n_4 base_n_3 vquad gnd rsil w=0.5u l=35.095u ; as xrbase_n_1

* quad base reference
* A Vbe multiplier on a PTAT foot: 0.24 Vbe plus 90 mV of I R holds the sink Vds at 0.22 V
* with the LO off from -40 to 105 C, where a diode over a plain resistor gave a PTAT drop.
xqquad_ref vquad quad_mb quad_me gnd npn13G2 Nx=1 le=0.9u we=0.07u ; one unit cell near 50 uA
xrquad_ref_top_1 vquad quad_ref_top_1 gnd rsil w=0.5u l=44.385u ; 3.7 kohm, 0.24 of xrquad_ref_bottom, drawn as 6 straight segments of 44.385 um
xrquad_ref_top_2 quad_ref_top_1 quad_ref_top_2 gnd rsil w=0.5u l=44.385u ; as xrquad_ref_top_1
xrquad_ref_top_3 quad_ref_top_2 quad_ref_top_3 gnd rsil w=0.5u l=44.385u ; as xrquad_ref_top_1
xrquad_ref_top_4 quad_ref_top_3 quad_ref_top_4 gnd rsil w=0.5u l=44.385u ; as xrquad_ref_top_1
xrquad_ref_top_5 quad_ref_top_4 quad_ref_top_5 gnd rsil w=0.5u l=44.385u ; as xrquad_ref_top_1
xrquad_ref_top_6 quad_ref_top_5 quad_mb gnd rsil w=0.5u l=44.385u ; as xrquad_ref_top_1
xrquad_ref_bottom_1 quad_mb quad_ref_bottom_1 gnd rsil w=0.5u l=44.435u ; 15.5 kohm, 50 uA through the divider, drawn as 25 straight segments of 44.435 um
xrquad_ref_bottom_2 quad_ref_bottom_1 quad_ref_bottom_2 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_3 quad_ref_bottom_2 quad_ref_bottom_3 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_4 quad_ref_bottom_3 quad_ref_bottom_4 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_5 quad_ref_bottom_4 quad_ref_bottom_5 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_6 quad_ref_bottom_5 quad_ref_bottom_6 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_7 quad_ref_bottom_6 quad_ref_bottom_7 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_8 quad_ref_bottom_7 quad_ref_bottom_8 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_9 quad_ref_bottom_8 quad_ref_bottom_9 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_10 quad_ref_bottom_9 quad_ref_bottom_10 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_11 quad_ref_bottom_10 quad_ref_bottom_11 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_12 quad_ref_bottom_11 quad_ref_bottom_12 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_13 quad_ref_bottom_12 quad_ref_bottom_13 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_14 quad_ref_bottom_13 quad_ref_bottom_14 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_15 quad_ref_bottom_14 quad_ref_bottom_15 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_16 quad_ref_bottom_15 quad_ref_bottom_16 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_17 quad_ref_bottom_16 quad_ref_bottom_17 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_18 quad_ref_bottom_17 quad_ref_bottom_18 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_19 quad_ref_bottom_18 quad_ref_bottom_19 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_20 quad_ref_bottom_19 quad_ref_bottom_20 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_21 quad_ref_bottom_20 quad_ref_bottom_21 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_22 quad_ref_bottom_21 quad_ref_bottom_22 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_23 quad_ref_bottom_22 quad_ref_bottom_23 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_24 quad_ref_bottom_23 quad_ref_bottom_24 gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_bottom_25 quad_ref_bottom_24 quad_me gnd rsil w=0.5u l=44.435u ; as xrquad_ref_bottom_1
xrquad_ref_ptat_1 quad_me quad_ref_ptat_1 gnd rsil w=0.5u l=32.58u ; 0.9 kohm at 100 uA, the PTAT part that cancels the Vbe slope, drawn as 2 straight segments of 32.58 um
xrquad_ref_ptat_2 quad_ref_ptat_1 gnd gnd rsil w=0.5u l=32.58u ; as xrquad_ref_ptat_1
xcvquad vquad gnd cap_cmim w=26u l=26u ; 1 pF, holds the quad base bias against LO rectification

* quad sinks
xmsink_ref gate_sink gate_sink gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 50 uA diode at the sinks' channel length
xmsink_p quad_p gate_sink gnd gnd sg13_hv_nmos w=440u l=0.5u ng=44 as=86.6p ad=83.6p ps=477.3u pd=456.7u ; 22 times xmsink_ref, 0.92 mA at 0.22 V, about 150 fF of drain that the fold coil tunes out
xmsink_n quad_n gate_sink gnd gnd sg13_hv_nmos w=440u l=0.5u ng=44 as=86.6p ad=83.6p ps=477.3u pd=456.7u ; as xmsink_p

* reference at ib
* xmref_cas holds the drain of xmref at vb_gm less a Vgs, so it moves with vcc as the tail
* does, and the tail current stays put when the supply steps.
xmref replica ib gnd gnd sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 100 uA at the tail's current density, ib near 0.84 V at ss_cold
xmref_cas ib vb_gm replica gnd sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; narrow, so xmref's drain sits within 0.05 V of the tail
xcgate ib gnd cap_cmim w=20u l=20u ; 0.6 pF filter on the mirror gate

* PMOS mirror for the base stacks
* Both cascodes keep the mirror's own Vds moving with vcc exactly as its outputs' do, because
* a 1% change in the quad sink current turns G1 by 0.1 degree.
xmturn turn ib gnd gnd sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; matches xmref, 100 uA
xmturn_cas gate_p vb_cas turn gnd sg13_hv_nmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u ; wide, so it stays saturated at ss_cold
xmpref pref_drain gate_p vcc vcc sg13_hv_pmos w=400u l=4u ng=20 as=82p ad=76p ps=448.2u pd=407.6u ; wide for 1.0 V Vsg at ss_cold, in 20 um fingers so no point lies over 20 um from its well tie
xmpref_cas gate_p gnd pref_drain vcc sg13_hv_pmos w=400u l=1u ng=20 as=82p ad=76p ps=448.2u pd=407.6u ; gate at ground holds xmpref's drain near 1 V, like the outputs' drains
xmpquad vquad gate_p vcc vcc sg13_hv_pmos w=400u l=4u ng=20 as=82p ad=76p ps=448.2u pd=407.6u ; as xmpref, 100 uA
xmpsink gate_sink gate_p vcc vcc sg13_hv_pmos w=200u l=4u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; half of xmpref, 50 uA

* sink hold until the quad bases are up
* The sinks pull the quad emitters to ground when they start before the quad bases, and the
* quad then carries the whole supply. xmhold shorts the sink gate until vquad turns xmhold_sense on.
xmhold_load hold gnd vcc vcc sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate at ground, about 10 uA of pull-up
xmhold_sense hold vquad gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns on as vquad passes its threshold, far below its 1.1 V
xmhold gate_sink hold gnd gnd sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sinks all of xmpsink's 50 uA with the sink gate near ground

.ends mixer
