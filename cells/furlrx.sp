* furlrx top level
.include cells/routes.sp

* RF balun from the LNA to the gm pair, with its routes and wire loads
.subckt rf_balun lna_out rf_p vb_gm rf_n gnd
xroute_lna lna_out primary route_lna_out
xbalun primary gnd sec_p vb_gm sec_n balun lp=190p ls=260p k=0.8 ks=0.7 f=24e9 ; steps the tank up into the gm bases, 260 pH a half for the drawn bases' 35 to 38 fF and the 15 pH route, best of 230 to 330 pH at ss_hot
xroute_p sec_p rf_p route_rf
xroute_n sec_n rf_n route_rf
xwire_lna lna_out gnd cparasitic c=10f
xwire_rf_p rf_p gnd cparasitic c=8f
xwire_rf_n rf_n gnd cparasitic c=8f
.ends rf_balun

* fold coils from the gm collectors to vcc, with their routes and wire loads
.subckt fold_coils fold_p fold_n vcc gnd
xroute_p fold_p coil_p route_fold
xroute_n fold_n coil_n route_fold
* 160 pH, since the fold route adds 42 pH in series and the drawn fold node about 15 fF; the chain's
* gain peaked there in a sweep from 120 to 300 pH at tt and ss_hot (design notes, RF tuning)
xcoil_p coil_p vcc coil l=160p f=24e9
xcoil_n coil_n vcc coil l=160p f=24e9
xwire_p fold_p gnd cparasitic c=8f
xwire_n fold_n gnd cparasitic c=8f
.ends fold_coils

* LO balun, its 50 ohm termination and the LO buffer with its peaking coils, up to the mixer's LO ports
* The LO buffer abuts the mixer, so its outputs reach the mixer's LO ports over a few microns.
.subckt lo_path lo_in lo_p lo_n vcc gnd ib
xlobalun lo_in gnd bal_p gnd bal_n balun lp=300p ls=400p k=0.8 ks=0.6 f=16e9
xloterm lo_in gnd gnd rsil w=4u l=27.35u
xroute_in_p bal_p in_p route_lo_in
xroute_in_n bal_n in_n route_lo_in
xlobuf in_p in_n out_p out_n peak_p peak_n vcc gnd ib lo_buffer
xroute_peak_p peak_p coil_p route_peak
xroute_peak_n peak_n coil_n route_peak
xpeak_p coil_p vcc coil l=150p f=16e9
xpeak_n coil_n vcc coil l=150p f=16e9
xroute_p out_p lo_p route_lo
xroute_n out_n lo_n route_lo
.ends lo_path

* IF buffer from the mixer's IF ports to the output pads, with its routes and wire loads
.subckt if_path mix_if_p mix_if_n if_p if_n vcc gnd ib
xroute_p mix_if_p in_p route_if
xroute_n mix_if_n in_n route_if
xifbuf in_p in_n out_p out_n vcc gnd ib if_buffer
xroute_out_p out_p if_p route_if_out
xroute_out_n out_n if_n route_if_out
xwire_if_p mix_if_p gnd cparasitic c=8f
xwire_if_n mix_if_n gnd cparasitic c=8f
xwire_out_p if_p gnd cparasitic c=15f
xwire_out_n if_n gnd cparasitic c=15f
.ends if_path

.subckt furlrx rf_in lo_in if_p if_n vcc gnd

* bias
xbias vcc gnd ib_lna ib_mix ib_lo ib_if bias

* LNA and RF balun into the gm pair
xlna rf_in lna_out vcc gnd ib_lna lna
xrfbalun lna_out rf_p vb_gm rf_n gnd rf_balun

* mixer and its fold coils
xmix rf_p rf_n vb_gm fold_p fold_n lo_p lo_n mix_if_p mix_if_n vcc gnd ib_mix mixer
xfold fold_p fold_n vcc gnd fold_coils

* LO path into the mixer
xlo lo_in lo_p lo_n vcc gnd ib_lo lo_path

* IF buffer
xif mix_if_p mix_if_n if_p if_n vcc gnd ib_if if_path

.ends furlrx
