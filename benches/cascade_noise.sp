furlrx cascade_noise: cascaded noise figure, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so
* nf_estimate_db is an estimate. measure/cascade.py weights .noise runs of a frozen quad
* band by band and divides by the transient conversion gain.
.include cells/passives.sp
.include cells/furlrx.sp

* antenna source, silent, with an AC port in series for .noise
.param rf_dbm=-40 rf_phase=0 sources_on=1
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
* Both tones rise over 0.3 ns, because a hard start kicks the quad into forward Vbc.
brf rf_src rf_port v=sources_on*rf_emf*min(time/0.3e-9, 1)*sin(2*pi*24e9*time + rf_phase*pi/180)
vrf rf_port 0 dc 0 ac 1
rrf rf_src rf_in 50 noisy=0

* LO source, zero at the operating point
blo lo_src 0 v=sources_on*lo_emf*min(time/0.3e-9, 1)*sin(2*pi*16e9*time)
rlo lo_src lo_in 50

* chip and its 100 ohm IF load, the load kept silent
* The flat PWL is there for the power-up transient of the operating-point check.
vvcc vcc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
xdut rf_in lo_in if_p if_n vcc 0 furlrx
rload if_p if_n 100 noisy=0

* quad forcing and IF injection, idle in the transients
* 70 uA through each 2 kohm base feed parts the quad bases by 0.19 V (ff_cold) to 0.37 V
* (ss_hot), over 9 Vt at every corner, and keeps the on device under 0.2 V of forward Vbc.
iforce_p 0 xdut.xmix.base_p dc 0
iforce_n xdut.xmix.base_n 0 dc 0
* The IF transfer is taken from the quad collectors, because the emitter side stays at the
* RF band in the running mixer and only the collector side is at 8 GHz.
iinject xdut.mix_if_n xdut.mix_if_p dc 0 ac 0

* run temperature for the switching window
btemper celsius 0 v=temper

* ngspice's KLU solver, which the chain decks use, does not run .noise
.option method=gear reltol=1e-4

.control
* operating point with the RF and LO off, on Newton's point from the cold-start nodeset
alterparam sources_on=0
reset
op
write op.raw
let supply = v(vcc)
set supply_v = $&supply

* noise with the LO off and the quad balanced
noise v(if_p,if_n) vrf lin 3 8e9 40e9 1
* step back from the integrated plot to the spectra
setplot previous
write cascade_balanced.raw

* noise with the quad held switched
alter iforce_p dc = 70u
alter iforce_n dc = 70u
op
let quad_drive = v(xdut.xmix.base_p) - v(xdut.xmix.base_n)
let quad_vbc = v(xdut.xmix.base_p) - v(xdut.mix_if_p)
echo "quad_drive_v = $&quad_drive"
echo "quad_vbc_v = $&quad_vbc"
noise v(if_p,if_n) vrf lin 3 8e9 40e9 1
setplot previous
set switched = $curplot

* IF transfer from the quad collectors, same switched state
alter vrf acmag = 0
alter iinject acmag = 1
ac lin 3 8e9 40e9
let transfer = mag(v(if_p) - v(if_n))
set transferplot = $curplot
setplot $switched
let if_transfer = {$transferplot}.transfer
write cascade_switched.raw
alter iforce_p dc = 0
alter iforce_n dc = 0
alter vrf acmag = 1
alter iinject acmag = 0

* convert at RF phases 0 and 90 degrees
alterparam sources_on=1
foreach phase 0 90
  alterparam rf_phase=$phase
  reset
  save v(rf_src) v(if_p) v(if_n) v(vcc) i(vvcc) v(xdut.xbias.ptat) v(xdut.xmix.base_p) v(xdut.xmix.base_n) v(celsius)
  tran 0.5p 10n 0 0.5p
  write chain_cascade_p{$phase}.raw
end

* power-up transient for the operating-point check, run last
* ngspice 45 writes into freed memory when an operating point is solved after a transient.
* The ramp starts from the operating point at 0 V, because with uic ngspice would start from
* the nodeset's voltages.
alterparam sources_on=0
reset
alter vvcc dc = 0
alter @vvcc[pwl] = [ 0 0 100n $supply_v 1 $supply_v ]
save all
tran 1n 2.6u 0 2n
write settle.raw

echo "nf_is_estimate = 1"
.endc
.end
