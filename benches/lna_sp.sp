furlrx lna_sp: S-parameters, input match, cascode node, Q1 bias and supply step
.include cells/passives.sp
.include cells/furlrx.sp

* two-port copy for .sp, port 2 beside the balun primary
xbias_sp vcc 0 ib_sp ibmix_sp iblo_sp ibif_sp bias
xlna_sp rf_in_sp rf_out_sp vcc 0 ib_sp lna
xbal_sp rf_out_sp rf_p_sp vb_gm_sp rf_n_sp 0 rf_balun
xmix_sp rf_p_sp rf_n_sp vb_gm_sp fold_p_sp fold_n_sp vcc vcc if_p_sp if_n_sp vcc 0 ibmix_sp mixer
xfold_sp fold_p_sp fold_n_sp vcc 0 fold_coils

vport1 rf_in_sp 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out_sp 0 dc 0 ac 1 portnum 2 z0 50

* copy loaded by the mixer alone, for S11, the cascode node, the bias point and the supply step
* This copy has a supply of its own, so that the step moves the LNA alone.
xbias vcc 0 ib ibmix iblo ibif bias
xdut rf_in rf_out vcc_lna 0 ib lna
xbal rf_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n vcc vcc if_p if_n vcc 0 ibmix mixer
xfold fold_p fold_n vcc 0 fold_coils

vsource source 0 dc 0 ac 0
rsource source rf_in 50

* test current into Q2's emitter, a node inside the cell
iemitter 0 xdut.cascode dc 0 ac 0

* The flat PWLs are there for the power-up transient of the operating-point check.
vcc vcc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vlna vcc_lna 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

.control
* solve every operating point by a transient from a cold start
* Newton and stepping fail here at -40 C, and ngspice's own fallback transient of 1 us left the
* mixer load 3 mV short of its settled value at ss_bcs_cold. 4 us ends within a microvolt. Steps
* of 1 ns failed at the hot crossings (ff_hot_low, ff_wcs_hot), as they did for chain_supply at ss_hot.
optran 0 0 0 0.2n 4u 0

* bias point, kept for the operating-point check
op
write op.raw
let supply = v(vcc)
set supply_v = $&supply
let q1_ma = 1e3*(@q.xdut.xq1a.qnpn13g2[ic]+@q.xdut.xq1b.qnpn13g2[ic]+@q.xdut.xq1c.qnpn13g2[ic]+@q.xdut.xq1d.qnpn13g2[ic])
* cbeo is a model constant that VBIC does not report, 8.00e-16*(Nx*0.25)**0.975 with Nx=10 for Q2
let cbeo_q2 = 8.00e-16*(10*0.25)^0.975
let cpi_q2 = @q.xdut.xq2.qnpn13g2[cbe]+@q.xdut.xq2.qnpn13g2[cbex]+cbeo_q2
let lb_cpi = (2*pi*24e9)^2*@l.xdut.xlb.lcoil[inductance]*cpi_q2
let q1_vce_v = v(xdut.cascode)
let lowered = v(vcc) - 0.05
set lowered_v = $&lowered
echo "q1_ma = $&q1_ma"
echo "q1_vce_v = $&q1_vce_v"
echo "lb_cpi = $&lb_cpi"

* two-port, written for the post script
sp dec 100 1e9 50e9
let Rbase = 50
wrs2p lna.s2p

* input match with the mixer alone as load
alter @vsource[acmag] = 2
ac lin 21 23.5e9 24.5e9
let s11 = db(v(rf_in)-1)
meas ac s11_max_db max s11

* real part into Q2's emitter, input terminated
alter @vsource[acmag] = 0
alter @iemitter[acmag] = 1
ac dec 100 1e9 50e9
let ze_real = real(v(xdut.cascode))
meas ac ze_min_ohm min ze_real

* gain into the gm bases at 24 GHz, at vdd and with the LNA alone 50 mV lower
* Both operating points are solved again at a tighter tolerance, because the default one
* leaves errors of a few tenths of a percent in Q1's current, as large as the effect itself.
alter @iemitter[acmag] = 0
alter @vsource[acmag] = 2
option reltol=1e-4
op
ac lin 1 24e9 24e9
let nominal_db = db(v(rf_p) - v(rf_n))
let nominal_deg = 180/pi*cph(v(rf_p) - v(rf_n))
set nominal_db = $&nominal_db
set nominal_deg = $&nominal_deg
* The transient operating point takes each source's value at time zero, so the PWL moves too.
alter vlna dc = $lowered_v
alter @vlna[pwl] = [ 0 $lowered_v 1 $lowered_v ]
op
ac lin 1 24e9 24e9
let supply_step_db = db(v(rf_p) - v(rf_n)) - $nominal_db
let supply_step_deg = 180/pi*cph(v(rf_p) - v(rf_n)) - $nominal_deg
echo "supply_step_db = $&supply_step_db"
echo "supply_step_deg = $&supply_step_deg"

* confirm the operating point against a power-up transient, run last
* An operating point solved after this transient made ngspice write into freed memory and
* crash (exit -11) at ss_bcs_cold, so every operating point comes before it.
option reltol=1e-3
alter vlna dc = $supply_v
alter @vcc[pwl] = [ 0 0 100n $supply_v 1 $supply_v ]
alter @vlna[pwl] = [ 0 0 100n $supply_v 1 $supply_v ]
tran 1n 2.6u 0 2n uic
write settle.raw
.endc
.end
