furlrx model: mixer G1, G2, compression and supply slope with its LO buffer running
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/passives.sp
.include @ROOT@/cells/furlrx.sp

* RF into the RF balun primary from 50 ohm, with an AC port for the drive level
* The phase turns by 90 degrees at rf_turn, so one record holds both phases.
.param rf_emf=0 rf_turn=1 supply_step=0
brf rf_src 0 v=rf_emf*min(time/0.3e-9, 1)*sin(2*pi*24e9*time + (time > rf_turn ? pi/2 : 0))
vrfac rf_src rf_mid dc 0 ac 1
rrf rf_mid lna_out 50

* LO source at -5 dBm through 50 ohm
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
blo lo_src 0 v=lo_emf*min(time/0.3e-9, 1)*sin(2*pi*16e9*time)
rlo lo_src lo_in 50

* blocks as in cells/furlrx.sp, the LNA kept on its bias with its ports terminated
vvcc vcc 0 {vdd - supply_step}
xbias vcc 0 ib_lna ib_mix ib_lo ib_if bias
xlna lna_in lna_dummy vcc 0 ib_lna lna
rlna_in lna_in 0 50
rlna_out lna_dummy 0 50
xrfbalun lna_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n lo_p lo_n mix_if_p mix_if_n vcc 0 ib_mix mixer
xfold fold_p fold_n vcc 0 fold_coils
xlo lo_in lo_p lo_n vcc 0 ib_lo lo_path
xif mix_if_p mix_if_n if_p if_n vcc 0 ib_if if_path
rload if_p if_n 100

.save v(rf_src) v(lo_src) v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(mix_if_p) v(mix_if_n) v(if_p) v(if_n) v(xbias.ptat)
.option method=gear reltol=1e-4 klu

.control
* drive level at the gm bases per volt of source EMF, LO off
op
ac lin 1 24e9 24e9
let drive = mag(v(rf_p) - v(rf_n))
let emf_low = @GM_LOW@ / drive
let emf_high = @GM_HIGH@ / drive
echo "mixer_drive = $&drive"
set emf_low = $&emf_low
set emf_high = $&emf_high

* both phases in one record: phase 0 read at @TURN@, phase 90 after it
alterparam rf_emf = $emf_low
alterparam rf_turn = @TURN@
reset
optran 0 0 0 @OPTRAN_STEP@ 4u 0
tran 0.5p @NOM_STOP@ 0 0.5p
write mixer_nom.raw

* the same drive 50 mV below the corner's supply
alterparam rf_turn = 1
alterparam supply_step = 0.05
reset
optran 0 0 0 @OPTRAN_STEP@ 4u 0
tran 0.5p @SHORT_STOP@ 0 0.5p
write mixer_drop.raw

* the drive that the LNA gives at -25 dBm
alterparam supply_step = 0
alterparam rf_emf = $emf_high
reset
optran 0 0 0 @OPTRAN_STEP@ 4u 0
tran 0.5p @SHORT_STOP@ 0 0.5p
write mixer_high.raw
echo "mixer_done = 1"
.endc
.end
