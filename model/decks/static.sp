furlrx model: LNA and IF buffer gain, supply slope and noise with the quad at rest
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/passives.sp
.include @ROOT@/cells/furlrx.sp

* antenna port, a silent 50 ohm source with an AC port in series
vrf rf_port 0 dc 0 ac 1
rrf rf_port rf_in 50 noisy=0

* blocks as in cells/furlrx.sp with the LO buffer left out and the quad's LO inputs on vcc,
* as in benches/lna_sp.sp, so the quad rests balanced
* The bench seeds Newton's point with the node voltages of a cold-start transient.
vvcc vcc 0 dc {vdd}
xbias vcc 0 ib_lna ib_mix ib_lo ib_if bias
xlna rf_in lna_out vcc 0 ib_lna lna
xrfbalun lna_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n vcc vcc mix_if_p mix_if_n vcc 0 ib_mix mixer
xfold fold_p fold_n vcc 0 fold_coils
xif mix_if_p mix_if_n if_p if_n vcc 0 ib_if if_path
rload if_p if_n 100 noisy=0

* quad forcing and IF injection, idle until used
* 70 uA through each 2 kohm base feed holds one device of each quad pair on at every corner.
iforce_p 0 xmix.base_p dc 0
iforce_n xmix.base_n 0 dc 0
iinject mix_if_n mix_if_p dc 0 ac 0

* KLU does not run .noise, so this deck keeps the default solver
.option method=gear reltol=1e-4

.control
* gains at the corner's supply and 50 mV below
foreach step 0 0.05
  let supply = @VDD@ - $step
  alter vvcc dc = $&supply
  set tag = low
  if $step < 0.01
    set tag = nom
  end
  alter @vrf[acmag] = 1
  alter @iinject[acmag] = 0
  op

  * LNA from the antenna EMF to the gm bases at 24 GHz
  ac lin 1 24e9 24e9
  let gain = v(rf_p) - v(rf_n)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "lna_{$tag}_re = $&gain_re"
  echo "lna_{$tag}_im = $&gain_im"

  * IF buffer from the mixer's IF nodes to the load at 8 GHz
  alter @vrf[acmag] = 0
  alter @iinject[acmag] = 1
  ac lin 1 8e9 8e9
  let gain = (v(if_p) - v(if_n)) / (v(mix_if_p) - v(mix_if_n))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "if_{$tag}_re = $&gain_re"
  echo "if_{$tag}_im = $&gain_im"
end

* LNA noise at the gm bases, quad balanced
alter vvcc dc = @VDD@
alter @vrf[acmag] = 1
alter @iinject[acmag] = 0
op
* A single-point noise run leaves its spectrum as the current plot and writes no integrated plot.
noise v(rf_p, rf_n) vrf lin 1 24e9 24e9 1
let lna_inoise = inoise_spectrum
echo "lna_inoise = $&lna_inoise"

* mixer and IF buffer noise at the IF with the quad held switched, device by device
alter iforce_p dc = 70u
alter iforce_n dc = 70u
op
noise v(if_p, if_n) vrf lin 1 8e9 8e9 1
write static_noise.raw
echo "static_done = 1"
.endc
.end
