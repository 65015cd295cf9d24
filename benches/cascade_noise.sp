furlrx cascade_noise: cascaded noise figure, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient, so
* nf_estimate_db is an estimate. measure/cascade.py weights .noise runs of a frozen quad
* band by band and divides by the transient conversion gain of cascade_conversion.sp.
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/cascade_fixture.sp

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
