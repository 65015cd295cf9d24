furlrx power by block: the five blocks and their routes, each block on its own supply source
.include cells/passives.sp
.include cells/furlrx.sp

* one supply value, one source per block
vbias vcc_bias 0 {vdd}
vlna vcc_lna 0 {vdd}
vmix vcc_mix 0 {vdd}
vlo vcc_lo 0 {vdd}
vif vcc_if 0 {vdd}

* antenna at -40 dBm and LO at -5 dBm, 50 ohm each
* Both tones rise over 0.3 ns, as in the chain fixture, to keep the quad out of forward Vbc.
.param rf_emf={sqrt(8*50*1e-3*10**(-40/10))}
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
brf rf_src 0 v=rf_emf*min(time/0.3e-9, 1)*sin(2*pi*24e9*time)
rrf rf_src rf_in 50
blo lo_src 0 v=lo_emf*min(time/0.3e-9, 1)*sin(2*pi*16e9*time)
rlo lo_src lo_in 50

* bias
xbias vcc_bias 0 ib_lna ib_mix ib_lo ib_if bias

* LNA and RF balun into the gm pair
xlna rf_in lna_out vcc_lna 0 ib_lna lna
xrfbalun lna_out rf_p vb_gm rf_n 0 rf_balun

* mixer with its fold coils, which carry the gm pair's current
xmix rf_p rf_n vb_gm fold_p fold_n lo_p lo_n mix_if_p mix_if_n vcc_mix 0 ib_mix mixer
xfold fold_p fold_n vcc_mix 0 fold_coils

* LO balun, termination and LO buffer with its peaking coils
xlo lo_in lo_p lo_n vcc_lo 0 ib_lo lo_path

* IF buffer into 100 ohm
xif mix_if_p mix_if_n if_p if_n vcc_if 0 ib_if if_path
rload if_p if_n 100

.option method=gear reltol=1e-4 klu
.save i(vbias) i(vlna) i(vmix) i(vlo) i(vif) v(vcc_lna) v(xbias.ptat)

.control
* solve the operating point by a cold-start transient, as the chain fixture explains
optran 0 0 0 0.2n 4u 0
tran 0.5p 10n 0 0.5p

* average over the last eight IF periods, as the chain bench does
meas tran ibias avg i(vbias) from=9n to=10n
meas tran ilna avg i(vlna) from=9n to=10n
meas tran imix avg i(vmix) from=9n to=10n
meas tran ilo avg i(vlo) from=9n to=10n
meas tran iif avg i(vif) from=9n to=10n
meas tran core_v find v(xbias.ptat) at=10n

* refuse a run whose bias core is off
if core_v < 0.02
  echo "bias core off at $&core_v V: no power figures"
  quit 1
end

let supply = v(vcc_lna)[0]
let bias_mw = -ibias * supply * 1000
let lna_mw = -ilna * supply * 1000
let mixer_mw = -imix * supply * 1000
let lo_buffer_mw = -ilo * supply * 1000
let if_buffer_mw = -iif * supply * 1000
let total_mw = bias_mw + lna_mw + mixer_mw + lo_buffer_mw + if_buffer_mw
echo "bias_mw = $&bias_mw"
echo "lna_mw = $&lna_mw"
echo "mixer_mw = $&mixer_mw"
echo "lo_buffer_mw = $&lo_buffer_mw"
echo "if_buffer_mw = $&if_buffer_mw"
echo "total_mw = $&total_mw"
.endc
.end
