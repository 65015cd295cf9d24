furlrx mixer power: the mixer alone on its own supply, LO switching
.include cells/passives.sp
.include cells/furlrx.sp
.include cells/bias.sp
.include cells/lna.sp
.include cells/lo_buffer.sp
.include cells/if_buffer.sp
.option method=gear reltol=1e-4

* the mixer and its fold coils on their own supply
* The fold coils carry the gm pair's current, so it counts as the mixer's.
vmix vcc_mix 0 {vdd}
xmix rf_p rf_n vb_gm fold_p fold_n lo_p lo_n mix_if_p mix_if_n vcc_mix 0 ib_mix mixer
xfold fold_p fold_n vcc_mix 0 fold_coils

* the blocks around it on a second supply
vaux vcc 0 {vdd}
xbias vcc 0 ib_lna ib_mix ib_lo ib_if bias
xlna rf_in lna_out vcc 0 ib_lna lna
xrfbalun lna_out rf_p vb_gm rf_n 0 rf_balun
rrf rf_in 0 50

* LO at -5 dBm through 50 ohm, the LO balun and the LO buffer
* The tone rises over 0.3 ns, because a hard start kicks the quad into forward Vbc.
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
blo lo_src 0 v=lo_emf*min(time/0.3e-9, 1)*sin(2*pi*16e9*time)
rlo lo_src lo_in 50
xlo lo_in lo_p lo_n vcc 0 ib_lo lo_path

* IF buffer as the load, into 100 ohm
xif mix_if_p mix_if_n if_p if_n vcc 0 ib_if if_path
rload if_p if_n 100

.control
save v(vcc_mix) i(vmix) v(xbias.ptat)
tran 0.5p 2n 0 0.5p

* average over the last 16 LO periods
meas tran imix avg i(vmix) from=1n to=2n
meas tran core_v find v(xbias.ptat) at=2n

* refuse a run whose bias core is off, since a failed operating point can leave it there
if core_v < 0.02
  echo "bias core off at $&core_v V: no power figure"
  quit 1
end
let power_mw = -imix * v(vcc_mix)[0] * 1000
echo "power_mw = $&power_mw"
.endc
.end
