* cascaded noise fixture: silent sources, chip, load and quad forcing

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
