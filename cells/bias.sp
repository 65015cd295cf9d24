* PTAT constant-gm bias

.subckt bias vcc gnd ib_lna ib_mix ib_lo ib_if

* delta-Vbe pair, eight unit copies against one
xqa base base gnd gnd npn13G2 Nx=1 ; unit device, 25 uA
xqb1 mirror base ptat gnd npn13G2 Nx=1 ; copies 1 to 8 give the area ratio of 8
xqb2 mirror base ptat gnd npn13G2 Nx=1
xqb3 mirror base ptat gnd npn13G2 Nx=1
xqb4 mirror base ptat gnd npn13G2 Nx=1
xqb5 mirror base ptat gnd npn13G2 Nx=1
xqb6 mirror base ptat gnd npn13G2 Nx=1
xqb7 mirror base ptat gnd npn13G2 Nx=1
xqb8 mirror base ptat gnd npn13G2 Nx=1
xrptat ptat gnd gnd rsil w=0.5u l=163u ; Vt ln 8 over 2.2 kohm is 25 uA at 27 C

* core mirror
xmcore base mirror vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; W/L 20 keeps Vsg near 1.0 V at ss_cold, so the x8 side keeps 0.3 V of Vce
xmdiode mirror mirror vcc vcc sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; matches xmcore

* reference outputs
xmlna ib_lna mirror vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; four times the core branch, 100 uA. L of 2 um moves it 0.08% on a 50 mV step and keeps the gate small enough for a 100 ns ramp
xmmix ib_mix mirror vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; as xmlna
xmlo ib_lo mirror vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; as xmlna
xmif ib_if mirror vcc vcc sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; as xmlna

* start-up
* The mirror gate carries 3 to 5 pF of PMOS gate, almost all of it to vcc, so a fast
* ramp drags it up with the supply. The kick device must be large to pull it back down
* within a 100 ns ramp, and xckick lifts its gate with the supply before xmpullup can.
xmpullup kick gnd vcc vcc sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; well under 1 uA, so xmsense wins once the core runs
xmsense kick base gnd gnd sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; sinks the coupling current of xckick during a 100 ns ramp
xmkick mirror kick gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; pulls the mirror gate down against its ramp coupling at ss_cold
xckick vcc kick cap_cmim w=26u l=26u ; about 1 pF, twice the gate of xmkick

.ends bias
