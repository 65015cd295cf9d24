furlrx start-up: supply ramps from discharged nodes, whole chain
.include cells/passives.sp
.include cells/furlrx.sp
.option method=gear reltol=1e-4
.param ramp=100n

* chip with its sources quiet and its IF load
vvcc vcc 0 pwl(0 0 {ramp} {vdd})
rrf rf_in 0 50
rlo lo_in 0 50
xdut rf_in lo_in if_p if_n vcc 0 furlrx
rload if_p if_n 100

.control
let core_worst = 1
let start_worst = 0
let settle_worst = 0
let overdrive_worst = 0

* run each ramp from every node discharged
* uic starts every node at 0 V, the HBT thermal nodes included.
foreach ramp 100e-9 10e-6 1e-3
  alterparam ramp = $ramp
  reset

  * save the supply, the core current and every HBT terminal node
  * Keep this list in step with the cells, because measure.vce refuses a record that lacks a node.
  save v(vcc) @q.xdut.xbias.xqa.qnpn13g2[ic]
  save v(xdut.mix_if_p) v(xdut.mix_if_n)
  save v(xdut.xbias.base) v(xdut.xbias.mirror) v(xdut.xbias.ptat)
  save v(xdut.ib_lna) v(xdut.xlna.bias2) v(xdut.xlna.cascode) v(xdut.xlna.emit1) v(xdut.xlna.emitref)
  save v(xdut.xlna.emitsink) v(xdut.xlna.emitturn) v(xdut.xlna.feedgate) v(xdut.xlna.tank) v(xdut.xlna.tap)
  save v(xdut.xlna.stackmid)
  save v(xdut.fold_p) v(xdut.fold_n) v(xdut.xmix.emit_p) v(xdut.xmix.emit_n) v(xdut.xmix.quad_p) v(xdut.xmix.quad_n)
  save v(xdut.xmix.quad_me) v(xdut.xmix.vb_diode) v(xdut.xmix.vquad)
  save v(xdut.xlo.out_p) v(xdut.xlo.out_n) v(xdut.xlo.xlobuf.emit) v(xdut.xlo.xlobuf.lo_me) v(xdut.xlo.xlobuf.vbias)
  save v(xdut.xif.out_p) v(xdut.xif.out_n) v(xdut.xif.xifbuf.drop) v(xdut.xif.xifbuf.sink_base) v(xdut.xif.xifbuf.vbias)
  save v(xdut.xmix.emit_p_route_emit_p) v(xdut.xmix.emit_n_route_emit_n) v(xdut.xmix.fold_p_route_fold_gm_p)
  save v(xdut.xmix.fold_n_route_fold_gm_n) v(xdut.xmix.quad_p_route_quad_p) v(xdut.xmix.quad_n_route_quad_n)
  save v(xdut.xmix.if_p_route_if_p) v(xdut.xmix.if_n_route_if_n)
  save v(xdut.xlo.xlobuf.lo_p_route_out_p) v(xdut.xlo.xlobuf.lo_n_route_out_n)

  * run on 3 us past the ramp, until every block has settled
  * A step of ramp/200 stopped the 1 ms ramp at ss_cold with a NaN on a follower's thermal node.
  let tstep = $ramp / 1000
  let tmax = $ramp / 400
  let tsettle = $ramp + 1e-6
  let tstop = $ramp + 3e-6
  tran $&tstep $&tstop 0 $&tmax uic
  write ramp_{$ramp}.raw

  * take the core current at the end of the ramp, 1 us later and at the end of the record
  let icore = @q.xdut.xbias.xqa.qnpn13g2[ic]
  let points = length(icore)
  let index_end = points - points * mean(time ge $ramp)
  let index_settle = points - points * mean(time ge tsettle)
  let core_end = icore[index_end]
  let core_settle = icore[index_settle]
  let core_final = icore[points - 1]
  if core_end < core_worst
    let core_worst = core_end
  end

  * compare with the settled current
  * The 1 nA term keeps the ratios finite when the core never starts.
  let settle_pct = 100 * abs(core_settle - core_final) / (abs(core_final) + 1e-9)
  if settle_pct > settle_worst
    let settle_worst = settle_pct
  end
  let overdrive = core_end / (abs(core_final) + 1e-9)
  if overdrive > overdrive_worst
    let overdrive_worst = overdrive
  end

  * find the supply at which the core first carries 5 uA
  * A core that never starts reads 10 V.
  let started = icore gt 5e-6
  let start_vcc = vecmin(v(vcc) + 10 * (1 - started))
  if start_vcc > start_worst
    let start_worst = start_vcc
  end
  echo "ramp $ramp s: core $&core_end A at the end, $&core_settle A 1 us later, $&core_final A settled, start at $&start_vcc V"
end

* report the worst of the three ramps
let core_ua = core_worst * 1e6
echo "core_ua = $&core_ua"
echo "core_settle_pct = $&settle_worst"
echo "core_overdrive = $&overdrive_worst"
echo "start_vcc_v = $&start_worst"
.endc
.end
