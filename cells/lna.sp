* Cascode LNA
.include cells/passives.sp
.include cells/routes.sp

.subckt lna rf_in rf_out vcc gnd ib

* supply feed and local bypass
* The benches drive vcc from an ideal source, so the feed's inductance is drawn in here and the
* bypass beside Q2 is what Q2's base, the tank and the bias return to at 24 GHz.
xfeed vcc vcc_lna route_lna_vcc
xcdec vcc_lna gnd cap_cmim w=40u l=40u ; 2.4 pF beside Q2, 2.8 ohm at 24 GHz against the feed's 8 ohm

* input match
* Q1 alone shows about 30 ohm at 24 GHz, because its base-collector capacitance shunts the degenerated
* input. A high-pass L-section lifts it to 50 ohm with the shunt coil's loss on the 50 ohm side.
xlsh rf_in gnd coil l=570p f=24e9 ; shunt arm of the L-section, also the pad's DC path
xcin rf_in pad cap_cmim w=57u l=57u ; 4.9 pF DC block, series arm of the L-section
xlg pad base1 coil l=86p f=24e9 ; trims the series reactance left by Q1's input
xle emit1 gnd coil l=140p f=24e9 ; sets the real part at Q1's base

* Q1, the transconductor
xq1a cascode base1 emit1 gnd npn13G2 Nx=10 ; four devices at 1 mA each run near 100 GHz fT, so the collector swing at -25 dBm stays under 40% of the bias
xq1b cascode base1 emit1 gnd npn13G2 Nx=10 ; as xq1a
xq1c cascode base1 emit1 gnd npn13G2 Nx=10 ; as xq1a
xq1d cascode base1 emit1 gnd npn13G2 Nx=10 ; as xq1a

* Q2, common base
xq2 tank base2 cascode gnd npn13G2 Nx=10 ; one device, so its collector junctions stay a small share of the tank
* Q2's base loop is 90 pH in all: the drawn route out to Lb and the bypass's return make 18 pH
* of it (under the loop's 30 pH budget), so the coil is that much smaller. 120 pH in all already
* pulls Rollett K down to 1.6 near 50 GHz.
xbase2_route base2 base2_lb route_q2_base
xlb base2_lb bias2 coil l=72p f=24e9 ; 90 pH less the drawn loop, w^2 Lb Cpi near 0.11
xcbias2 bias2 bias2_return cap_cmim w=60u l=60u ; 5.4 pF AC ground for Q2's base, returned to vcc so that bias2 rises with the supply at power-up
xbias2_route bias2_return vcc_lna route_q2_return

* output tank, loaded Q 3.3 at tt and 3.9 at ss_hot
* The tank alone peaks near 27 GHz. With the step-up balun it forms a double-tuned pair whose gain at
* 24 GHz stays within 0.8 dB over tt, ss_hot and ff_cold, which holds the chain up where the mixer is weakest.
xlt tank vcc_lna coil l=460p f=24e9 ; tank inductor
xct tank vcc_lna cap_cmim w=8.7u l=8.7u ; 115 fF of MIM against about 25 fF of Q2 junctions and 20 fF of xqvar
xrt tank vcc_lna gnd rsil w=1u l=10u ; 78 ohm sets the loaded Q, low enough that the mixer keeps 0.2 dB of compression margin at ss_cold with the extracted gm bases
xcout tank rf_out cap_cmim w=29u l=29u ; 1.3 pF coupling into the balun primary

* supply compensation of the tank
* Q2's collector junctions grow as vcc falls, because bias2 holds its base. The base of xqvar sits on
* the tank and its emitter and collector on bias2, 0.16 V forward, so its capacitance falls instead.
xqvar bias2 tank bias2 gnd npn13G2 Nx=5 ; sized to cancel Q2's junction change, within 0.06 degree per 50 mV at tt, ss_hot and ff_cold

* Q1 bias, a mirror of 40 from ib
xqref ib baseref emitref gnd npn13G2 Nx=1 ; one device at Q1's current density
xrref ib baseref gnd rsil w=0.5u l=5800u ; 80 kohm, forty times rb1, matches the drop of Q1's base current
xremit emitref gnd gnd rsil w=1u l=9.7u ; 77 ohm, forty times Le's loss plus a 2 mV trim for the reference's own base current
xrb1 ib base1 gnd rsil w=0.5u l=145u ; 2 kohm feed keeps the bias network off the input
xcib ib gnd cap_cmim w=30u l=30u ; 1.35 pF holds the feed end of rb1 at AC ground

* Q2 base reference
* Q2's base sits at 1.54 Vbe plus a PTAT drop (1.35 V at tt, 1.27 V at ss_hot, 1.40 V at ff_cold), so
* Q1's collector holds near 0.5 V at any supply. With Q2's base on vcc, Q1's Vcb followed the supply and
* its 53 fF of base-collector capacitance turned the gain by 0.36 degree per 50 mV. At ss_cold the stack
* needs more than 1.38 V, so the feed leaves saturation and bias2 follows vcc as it did before.
* The gate capacitor holds feedgate low while the supply ramps, so the feed turns on at once and
* xqturn never sees the whole supply.
xqturn feedgate baseturn emitturn gnd npn13G2 Nx=1 ; copy of the reference, 100 uA into the PMOS diode
xrturn ib baseturn gnd rsil w=0.5u l=5800u ; as xrref
xreturn emitturn gnd gnd rsil w=1u l=8.3u ; 67 ohm, the reference's value before its 2 mV base-current trim, since this copy only sets the feed current near 100 uA
xcgate feedgate gnd cap_cmim w=45u l=45u ; 3 pF, against about 3 pF of PMOS gate to vcc
xmpdiode feedgate feedgate vcc_lna vcc_lna sg13_hv_pmos w=600u l=1u ng=10 as=132p ad=114p ps=726.6u pd=605.7u ; wide for weak inversion, in saturation from about 0.1 V of Vsd
xmpfeed bias2 feedgate vcc_lna vcc_lna sg13_hv_pmos w=600u l=1u ng=10 as=132p ad=114p ps=726.6u pd=605.7u ; as xmpdiode, 94 uA at tt with 0.1 V of Vsd at the low supply
xqtop bias2 bias2 stackmid gnd npn13G2 Nx=1 ; diode over the multiplier, so no single HBT carries bias2 to ground
xqstack stackmid tap gnd gnd npn13G2 Nx=1 ; Vbe multiplier, 68 uA at tt
xrupper bias2 tap gnd rsil w=0.5u l=2014u ; 28 kohm, with xrlower sets the multiplier at 1.54
xrlower tap gnd gnd rsil w=0.5u l=3714u ; 52 kohm, 15 uA of divider current keeps bias2's time constant long against a 100 ns ramp
xqsink tap basesink emitsink gnd npn13G2 Nx=1 ; pulls a PTAT 5.2 uA through xrupper for the 0.15 V PTAT part
xrbsink ib basesink gnd rsil w=0.5u l=5800u ; as xrref
xresink emitsink gnd gnd rsil w=0.5u l=1350u ; 19 kohm sets 5.2 uA from the Vbe difference to the reference

.ends lna
