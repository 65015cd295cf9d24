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

* run each ramp from every node discharged
* uic starts every node at 0 V, the HBT thermal nodes included.
foreach ramp 100e-9 10e-6 1e-3
  alterparam ramp = $ramp
  reset
  save all @q.xdut.xbias.xqa.qnpn13g2[ic]
  * run on after the ramp, because the blocks settle after the supply does
  let tstep = $ramp / 1000
  let tmax = $ramp / 200
  let tstop = 2 * $ramp + 500e-9
  tran $&tstep $&tstop 0 $&tmax uic

  * take the core current at the end of the ramp
  let icore = @q.xdut.xbias.xqa.qnpn13g2[ic]
  let settled = time ge $ramp
  let last = length(icore) - length(icore) * mean(settled)
  let core_end = icore[last]
  if core_end < core_worst
    let core_worst = core_end
  end

  * find the supply at which the core first carries 5 uA
  * A core that never starts reads 10 V.
  let started = icore gt 5e-6
  let start_vcc = vecmin(v(vcc) + 10 * (1 - started))
  if start_vcc > start_worst
    let start_worst = start_vcc
  end
  echo "ramp $ramp s: core $&core_end A, start at $&start_vcc V"
  write ramp_{$ramp}.raw
end

* report the worst of the three ramps
let core_ua = core_worst * 1e6
echo "core_ua = $&core_ua"
echo "start_vcc_v = $&start_worst"
.endc
.end
