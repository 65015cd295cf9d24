* furlrx top level

* RF balun from the LNA to the gm pair, with its wire loads
.subckt rf_balun lna_out rf_p vb_gm rf_n gnd
xbalun lna_out gnd rf_p vb_gm rf_n balun lp=190p ls=300p k=0.8 ks=0.7 f=24e9 ; steps the tank up about 1.85 times into the gm bases, near the best for their 12 fF of differential load
xwire_lna lna_out gnd cparasitic c=10f
xwire_rf_p rf_p gnd cparasitic c=8f
xwire_rf_n rf_n gnd cparasitic c=8f
.ends rf_balun

* fold coils from the gm collectors to vcc, with their wire loads
.subckt fold_coils fold_p fold_n vcc gnd
xcoil_p fold_p vcc coil l=300p f=24e9
xcoil_n fold_n vcc coil l=300p f=24e9
xwire_p fold_p gnd cparasitic c=8f
xwire_n fold_n gnd cparasitic c=8f
.ends fold_coils

.subckt furlrx rf_in lo_in if_p if_n vcc gnd

* bias
xbias vcc gnd ib_lna ib_mix ib_lo ib_if bias

* LNA and RF balun into the gm pair
xlna rf_in lna_out vcc gnd ib_lna lna
xrfbalun lna_out rf_p vb_gm rf_n gnd rf_balun

* mixer and its fold coils
xmix rf_p rf_n vb_gm fold_p fold_n lo_p lo_n mix_if_p mix_if_n vcc gnd ib_mix mixer
xfold fold_p fold_n vcc gnd fold_coils

* LO balun, its 50 ohm termination and the LO buffer with its peaking coils
xlobalun lo_in gnd lo_in_p gnd lo_in_n balun lp=300p ls=400p k=0.8 ks=0.6 f=16e9
xloterm lo_in gnd gnd rsil w=4u l=27.35u
xlobuf lo_in_p lo_in_n lo_p lo_n peak_p peak_n vcc gnd ib_lo lo_buffer
xpeak_p peak_p vcc coil l=150p f=16e9
xpeak_n peak_n vcc coil l=150p f=16e9

* IF buffer
xifbuf mix_if_p mix_if_n if_p if_n vcc gnd ib_if if_buffer

* estimated wire loads
* The LO nets run from the drawn LO buffer straight into the drawn mixer, so their
* extractions hold them. The other nets leave the drawn core.
xwire_if_p mix_if_p gnd cparasitic c=8f
xwire_if_n mix_if_n gnd cparasitic c=8f
xwire_out_p if_p gnd cparasitic c=15f
xwire_out_n if_n gnd cparasitic c=15f

.ends furlrx
