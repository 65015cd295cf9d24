furlrx lna_sp: S-parameters, input match, cascode node and Q1 bias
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

* copy loaded by the mixer alone, for S11, the cascode node and the bias point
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

* At the default reltol, Newton's point left the resting quad's collectors 1.6 mV from the
* settled power-up transient (ss_bcs_cold), and that transient stopped on a quad device at ff_wcs_hot.
* At reltol 1e-4 each analysis's own operating point ran into gmin stepping, for over 20 minutes
* at ff_cold, so the bench runs through measure/nodeset.py, which seeds Newton's point.
.option method=gear reltol=1e-4

.control
* bias point, kept for the operating-point check
op
write op.raw
let supply = v(vcc)
set supply_v = $&supply
let q1_ma = 1e3*(@q.xdut.xq1a.qnpn13g2[ic]+@q.xdut.xq1b.qnpn13g2[ic]+@q.xdut.xq1c.qnpn13g2[ic]+@q.xdut.xq1d.qnpn13g2[ic])
* cbeo is a model constant that VBIC does not report, 8.00e-16*(Nx*0.25)**0.975 with Nx=10 for Q2
let cbeo_q2 = 8.00e-16*(10*0.25)^0.975
let cpi_q2 = @q.xdut.xq2.qnpn13g2[cbe]+@q.xdut.xq2.qnpn13g2[cbex]+cbeo_q2
* Lb counts the drawn loop out to the coil and back through the bypass
let lb_total = @l.xdut.xlb.lcoil[inductance]+@l.xdut.xbase2_route.lroute[inductance]+@l.xdut.xbias2_route.lroute[inductance]
let lb_cpi = (2*pi*24e9)^2*lb_total*cpi_q2
let q1_vce_v = v(xdut.cascode)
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

* peak of the LNA and balun at the gm bases
ac lin 201 15e9 35e9
let drive = mag(v(rf_p)-v(rf_n))
let point = 0
let best = 0
while point < length(drive)
  if drive[point] > drive[best]
    let best = point
  end
  let point = point + 1
end
let peak_ghz = real(frequency[best])/1e9
let drive_24 = mag(v(rf_p)[90]-v(rf_n)[90])
let peak_loss_db = db(drive[best]/drive_24)
echo "peak_ghz = $&peak_ghz"
echo "peak_over_24_db = $&peak_loss_db"

* real part into Q2's emitter, input terminated
alter @vsource[acmag] = 0
alter @iemitter[acmag] = 1
ac dec 100 1e9 50e9
let ze_real = real(v(xdut.cascode))
meas ac ze_min_ohm min ze_real

* confirm the operating point against a power-up transient, run last
* An operating point solved after a transient made ngspice write into freed memory and crash
* (exit -11, found with valgrind at ss_bcs_cold), so every operating point comes before it.
* The ramp starts from the operating point at 0 V, because with uic ngspice would start from
* the nodeset's voltages.
alter vcc dc = 0
alter vlna dc = 0
alter @vcc[pwl] = [ 0 0 100n $supply_v 1 $supply_v ]
alter @vlna[pwl] = [ 0 0 100n $supply_v 1 $supply_v ]
tran 1n 2.6u 0 2n
write settle.raw
.endc
.end
