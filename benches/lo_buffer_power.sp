furlrx lo_buffer_power: the LO buffer's own supply power, switching into the quad
.include cells/passives.sp
.include cells/furlrx.sp
.include cells/bias.sp
.include cells/mixer.sp

* LO at -5 dBm through 50 ohm
* The tone rises over 0.3 ns, because a hard start kicks the quad into forward Vbc.
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
blo lo_src 0 v=lo_emf*min(time/0.3e-9, 1)*sin(2*pi*16e9*time)
rlo lo_src lo_in 50

* LO balun, its termination and the buffer with its peaking coils
vlo vcc_lo 0 {vdd}
xlobalun lo_in 0 lo_in_p 0 lo_in_n balun lp=300p ls=400p k=0.8 ks=0.6 f=16e9
xloterm lo_in 0 0 rsil w=4u l=27.35u
xdut lo_in_p lo_in_n lo_p lo_n peak_p peak_n vcc_lo 0 ib_lo lo_buffer
xpeak_p peak_p vcc_lo coil l=150p f=16e9
xpeak_n peak_n vcc_lo coil l=150p f=16e9

* bias and mixer on a supply of their own
* The LNA and IF references are sunk in resistors near the voltage their blocks hold.
vrest vcc 0 {vdd}
xbias vcc 0 ib_lna ib_mix ib_lo ib_if bias
rlna ib_lna 0 8k
rif ib_if 0 8k
xrfbalun lna_out rf_p vb_gm rf_n 0 rf_balun
xmix rf_p rf_n vb_gm fold_p fold_n lo_p lo_n if_p if_n vcc 0 ib_mix mixer
xfold fold_p fold_n vcc 0 fold_coils

.option method=gear reltol=1e-4

.control
save v(vcc_lo) v(xmix.base_p) v(xmix.base_n) i(vlo) @q.xbias.xqa.qnpn13g2[ic]
tran 0.5p 3n 0 0.5p

* check the bias core runs
meas tran core_a avg @q.xbias.xqa.qnpn13g2[ic] from=2n to=3n
let core_ua = core_a * 1e6
echo "bias core $&core_ua uA"

* average over sixteen LO periods after settling
let supply_w = -i(vlo) * v(vcc_lo)
meas tran power_w avg supply_w from=2n to=3n
let quad_swing = v(xmix.base_p) - v(xmix.base_n)
meas tran quad_peak max quad_swing from=2n to=3n
echo "quad base swing $&quad_peak V peak"

* print the figure only with the core running
if core_ua > 5
  let power_mw = power_w * 1e3
  echo "power_mw = $&power_mw"
else
  echo "bias core did not start, no power figure"
end
.endc
.end
