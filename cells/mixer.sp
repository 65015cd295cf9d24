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

* degeneration and common drop
xrdeg_p emit_p tail gnd rsil w=2u l=28.57u ; 104 ohm, gm Rdeg of 4 at 1 mA gives 7.5 mS a side
xrdeg_n emit_n tail gnd rsil w=2u l=28.57u ; as xrdeg_p
xrtail tail gnd gnd rsil w=4u l=56u ; 100 ohm at 2 mA lifts both emitters 0.16 V at -40 C, so Q3/Q4 stay near 1.41 V Vce at ff_cold and -25 dBm

* gm reference
* The emitter resistors are ten times xrdeg_p and twenty times xrtail, so vb_gm sets 1.0 mA a side through the balun centre tap.
xq3ref vb_gm vb_gm emit_ref gnd npn13G2 Nx=1 le=0.9u we=0.07u ; one unit cell at the gm cells' 0.1 mA
xrref_deg emit_ref tail_ref gnd rsil w=0.5u l=74.46u ; 1.04 kohm, ten times xrdeg_p
xrref_tail tail_ref gnd gnd rsil w=0.5u l=144.4u ; 2.0 kohm, twenty times xrtail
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
xrl_p vcc if_p gnd rsil w=1.5u l=63.42u ; 300 ohm, narrow to keep its own capacitance off the 8 GHz pole
xrl_n vcc if_n gnd rsil w=1.5u l=63.42u ; as xrl_p

* LO coupling
xclo_p lo_p base_p cap_cmim w=13u l=13u ; 250 fF against about 30 fF of quad bases
xclo_n lo_n base_n cap_cmim w=13u l=13u ; as xclo_p
xrbase_p base_p vquad gnd rsil w=0.5u l=144.4u ; 2.0 kohm, light load on the LO buffer at 16 GHz
xrbase_n base_n vquad gnd rsil w=0.5u l=144.4u ; as xrbase_p

* quad base reference
* The drop is PTAT, 0.18 V of sink Vds at ss_cold and 0.27 V at ss_hot with the LO off, because a rsil divider for a Vbe fraction would need tens of kohm here.
xqquad_ref vquad vquad emit_quad gnd npn13G2 Nx=1 le=0.9u we=0.07u ; one unit cell at 0.1 mA
xrquad_ref emit_quad gnd gnd rsil w=0.5u l=200u ; 2.76 kohm, set for quad Vbc under 0.3 V forward at ss_hot and 1.38 V
xcvquad vquad gnd cap_cmim w=26u l=26u ; 1 pF, holds the quad base bias against LO rectification

* quad sinks
xmsink_ref gate_sink gate_sink gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; 50 uA diode at the sinks' channel length
xmsink_p quad_p gate_sink gnd gnd sg13_hv_nmos w=440u l=0.5u ng=44 as=86.6p ad=83.6p ps=477.3u pd=456.7u ; 22 times xmsink_ref, 0.93 mA at 0.23 V, about 150 fF of drain that the fold coil tunes out
xmsink_n quad_n gate_sink gnd gnd sg13_hv_nmos w=440u l=0.5u ng=44 as=86.6p ad=83.6p ps=477.3u pd=456.7u ; as xmsink_p

* reference diode at ib
xmref ib ib gnd gnd sg13_hv_nmos w=240u l=4u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u ; 0.83 V at ss_cold, under the 1.0 V the bias outputs need
xcgate ib gnd cap_cmim w=20u l=20u ; 0.6 pF filter on the mirror gate

* PMOS mirror for the base stacks
* Channels of 4 um hold the gm reference to about 0.3% on a 50 mV supply step.
xmturn gate_p ib gnd gnd sg13_hv_nmos w=240u l=4u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u ; matches xmref, 100 uA
xmpref gate_p gate_p vcc vcc sg13_hv_pmos w=400u l=4u ng=10 as=88p ad=76p ps=484.4u pd=403.8u ; wide for 1.0 V Vsg at ss_cold
xmpgm vb_gm gate_p vcc vcc sg13_hv_pmos w=420u l=4u ng=10 as=92.4p ad=79.8p ps=508.4u pd=423.8u ; 5% over xmpref to cover the gm pair's base current
xmpquad vquad gate_p vcc vcc sg13_hv_pmos w=400u l=4u ng=10 as=88p ad=76p ps=484.4u pd=403.8u ; as xmpref, 100 uA
xmpsink gate_sink gate_p vcc vcc sg13_hv_pmos w=200u l=4u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; half of xmpref, 50 uA

.ends mixer
