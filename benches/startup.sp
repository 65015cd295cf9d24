furlrx bias start-up from a discharged supply
.option method=gear reltol=1e-4
.param ramp=100n
vdd vcc 0 pwl(0 0 {ramp} {vdd})
xbias vcc 0 ib_lna ib_mix ib_lo ib_if bias

* load the LNA, mixer and LO references with diode stand-ins
xlna ib_lna ib_lna 0 0 npn13G2 Nx=1
xmix ib_mix ib_mix 0 0 npn13G2 Nx=1
xlo ib_lo ib_lo 0 0 npn13G2 Nx=1

* feed the IF buffer from 300 ohm loads like the mixer's
xrifp vcc if_p 0 rsil w=2u l=86u
xrifn vcc if_n 0 rsil w=2u l=86u
xif if_p if_n out_p out_n vcc 0 ib_if if_buffer
rload out_p out_n 100

.control
let core_worst = 1
let vce_worst = 0
let start_worst = 0

* run each ramp from every node discharged
* uic starts every node at 0 V, the HBT thermal nodes included.
foreach ramp 100e-9 10e-6 1e-3
  alterparam ramp = $ramp
  reset
  save v(vcc) v(ib_lna) v(ib_mix) v(ib_lo) v(out_p) v(out_n)
  save v(xbias.base) v(xbias.mirror) v(xbias.ptat) v(xif.vbias) v(xif.drop)
  save @q.xbias.xqa.qnpn13g2[ic]
  let tstep = $ramp / 1000
  let tmax = $ramp / 200
  tran $&tstep $ramp 0 $&tmax uic

  * take the core current at the end of the ramp
  let icore = @q.xbias.xqa.qnpn13g2[ic]
  let last = length(icore) - 1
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

  * take the largest Vce of every HBT
  let vce_list = vector(8)
  let vce_list[0] = vecmax(v(xbias.base))
  let vce_list[1] = vecmax(v(xbias.mirror) - v(xbias.ptat))
  let vce_list[2] = vecmax(v(ib_lna))
  let vce_list[3] = vecmax(v(ib_mix))
  let vce_list[4] = vecmax(v(ib_lo))
  let vce_list[5] = vecmax(v(vcc) - v(out_p))
  let vce_list[6] = vecmax(v(vcc) - v(out_n))
  let vce_list[7] = vecmax(v(xif.vbias) - v(xif.drop))
  let vce = vecmax(vce_list)
  if vce > vce_worst
    let vce_worst = vce
  end
  echo "ramp $ramp s: core $&core_end A, start at $&start_vcc V, vce $&vce V"
end

* report the worst of the three ramps
let core_ua = core_worst * 1e6
echo "core_ua = $&core_ua"
echo "vce_max_v = $&vce_worst"
echo "start_vcc_v = $&start_worst"
.endc
.end
