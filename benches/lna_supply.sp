furlrx lna_supply: LNA gain and phase into the gm bases for a 50 mV step of its own supply
.include cells/passives.sp
.include cells/furlrx.sp

* LNA on a supply of its own, so that the step moves the LNA alone
xbias vcc 0 ib ibmix iblo ibif bias
xdut rf_in rf_out vcc_lna 0 ib lna
xbal rf_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n vcc vcc if_p if_n vcc 0 ibmix mixer
xfold fold_p fold_n vcc 0 fold_coils

vsource source 0 dc 0 ac 2
rsource source rf_in 50

vcc vcc 0 dc {vdd}
vlna vcc_lna 0 dc {vdd}

* Both operating points are solved at a tight tolerance, because the default one leaves errors
* of a few tenths of a percent in Q1's current, as large as the effect itself.
.option reltol=1e-4

.control
* gain at the corner's supply
op
let lowered = v(vcc) - 0.05
set lowered_v = $&lowered
ac lin 1 24e9 24e9
let nominal_db = db(v(rf_p) - v(rf_n))
let nominal_deg = 180/pi*cph(v(rf_p) - v(rf_n))
set nominal_db = $&nominal_db
set nominal_deg = $&nominal_deg

* gain with the LNA's supply 50 mV lower
alter vlna dc = $lowered_v
op
ac lin 1 24e9 24e9
let supply_step_db = db(v(rf_p) - v(rf_n)) - $nominal_db
let supply_step_deg = 180/pi*cph(v(rf_p) - v(rf_n)) - $nominal_deg
echo "supply_step_db = $&supply_step_db"
echo "supply_step_deg = $&supply_step_deg"
.endc
.end
