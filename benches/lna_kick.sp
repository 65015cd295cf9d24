furlrx lna_kick: ring-down after a kick into the cascode node, no RF input
.include cells/passives.sp
.include cells/furlrx.sp

xbias vcc 0 ib ibmix iblo ibif bias
xdut rf_in rf_out vcc 0 ib lna
xbal rf_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n vcc vcc if_p if_n vcc 0 ibmix mixer
xfold fold_p fold_n vcc 0 fold_coils

vcc vcc 0 {vdd}
rsource rf_in 0 50

* 0.5 mA for 10 ps into Q2's emitter, a node inside the cell
ikick 0 xdut.cascode dc 0 pulse(0 0.5m 100p 2p 2p 10p)

.option method=gear reltol=1e-4

.control
tran 0.2p 1.4n
meas tran cascode_rest find v(xdut.cascode) at=95p
let output = v(rf_p)-v(rf_n)
meas tran output_rest find output at=95p
let cascode_swing = abs(v(xdut.cascode)-cascode_rest)
let output_swing = abs(output-output_rest)
meas tran cascode_early max cascode_swing from=150p to=350p
meas tran cascode_late max cascode_swing from=1.2n to=1.4n
meas tran output_early max output_swing from=150p to=350p
meas tran output_late max output_swing from=1.2n to=1.4n
let ratio = cascode_late/cascode_early
let output_ratio = output_late/output_early
if output_ratio > ratio
  let ratio = output_ratio
end
echo "kick_decay_ratio = $&ratio"
.endc
.end
