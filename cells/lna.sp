* Cascode LNA
.include cells/passives.sp

.subckt lna rf_in rf_out vcc gnd ib

* input match
* A bare Q1 shows only about 30 ohm at 24 GHz, because its base-collector capacitance shunts the
* degenerated input. The shunt coil and the DC block form a high-pass L-section that lifts it to
* 50 ohm, with the coil's loss on the 50 ohm side where it costs the least noise.
* shunt arm of the L-section, also the DC path of the pad
xlsh rf_in gnd coil l=450p f=24e9
* 2.4 pF DC block, series arm of the L-section
xcin rf_in pad cap_cmim w=40u l=40u
* trims the series reactance left by Q1's input
xlg pad base1 coil l=82p f=24e9
* sets the real part at Q1's base
xle emit1 gnd coil l=113p f=24e9

* Q1, four unit devices at 1 mA each
* They run near 100 GHz fT rather than peak, so the collector swing at -25 dBm stays under 40% of the bias.
xq1a cascode base1 emit1 gnd npn13G2 Nx=10
xq1b cascode base1 emit1 gnd npn13G2 Nx=10
xq1c cascode base1 emit1 gnd npn13G2 Nx=10
xq1d cascode base1 emit1 gnd npn13G2 Nx=10

* Q2, common base
* one unit device, so its collector junctions stay a small share of the tank capacitance
xq2 tank base2 cascode gnd npn13G2 Nx=10
* w^2 Lb Cpi near 0.16 at 24 GHz
* More Lb pulls Rollett K under 1 near 49 GHz at ff_cold and thins the cascode node's margin.
xlb base2 vcc coil l=130p f=24e9
* 2.4 pF local bypass for Q2's base and the tank
xcdec vcc gnd cap_cmim w=40u l=40u

* output tank, loaded Q near 3
* resonates at 24 GHz together with the balun primary
xlt tank vcc coil l=700p f=24e9
* 190 fF of MIM against about 20 fF of Q2 junctions
xct tank tankcap cap_cmim w=11.2u l=11.2u
* 8 ohm in the capacitor's arm makes the tank lossy above the band, which holds K over 1 near 50 GHz
xrcs tankcap vcc gnd rsil w=4u l=3.3u
* 120 ohm, with the capacitor's arm, sets the loaded Q
xrt tank vcc gnd rsil w=1u l=16u
* 1 pF coupling into the balun primary
xcout tank rf_out cap_cmim w=26u l=26u

* Q1 bias, a mirror of 40 from ib
* one unit at Q1's current density
xqref ib baseref emitref gnd npn13G2 Nx=1
* 80 kohm, forty times rb1, matches the drop of Q1's base current
xrref ib baseref gnd rsil w=0.5u l=5800u
* 66 ohm, forty times the loss of Le plus a 2 mV trim for the reference's own base current
xremit emitref gnd gnd rsil w=1u l=8.3u
* 2 kohm feed keeps the bias network off the input
xrb1 ib base1 gnd rsil w=0.5u l=145u
* 1.35 pF holds the feed end of rb1 at AC ground
xcib ib gnd cap_cmim w=30u l=30u

.ends lna
