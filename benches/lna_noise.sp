furlrx lna_noise: noise figure at the gm bases
.include cells/passives.sp
.include cells/furlrx.sp

xbias vcc 0 ib ibmix iblo ibif bias
xdut rf_in rf_out vcc 0 ib lna
xbal rf_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n vcc vcc if_p if_n vcc 0 ibmix mixer
xfold fold_p fold_n vcc 0 fold_coils

* The flat PWL is there for the power-up transient of the operating-point check.
vcc vcc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* At the default reltol, Newton's point left the resting quad's collectors 1.6 mV from the
* settled power-up transient (ss_bcs_cold), and that transient stopped on a quad device at ff_wcs_hot.
.option method=gear reltol=1e-4

* source resistor kept silent, its noise is added at 290 K below
vsource source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0

.control
* noise figure
noise v(rf_p,rf_n) vsource lin 11 23.5e9 24.5e9
setplot noise1
let source_psd = 4*1.380649e-23*290*50
let nf = 10*log10(1+inoise_spectrum^2/source_psd)
let nf_db = vecmax(nf)
echo "nf_db = $&nf_db"

* confirm the operating point against a power-up transient, run last
* An operating point solved after a transient made ngspice write into freed memory and crash
* (exit -11, found with valgrind at ss_bcs_cold), so the noise run comes before it.
op
write op.raw
let supply = v(vcc)
set supply_v = $&supply
alter @vcc[pwl] = [ 0 0 100n $supply_v 1 $supply_v ]
tran 1n 2.6u 0 2n uic
write settle.raw
.endc
.end
