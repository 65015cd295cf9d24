* chain fixture: sources, chip and load

* antenna and LO sources, 50 ohm each
.param rf_dbm=-40 rf_phase=0 supply_step=0 second_tone=0
* The LO tracks the RF at two thirds of it, so the IF is always a third of RF.
.param rf_mhz=24000
.param f_rf={rf_mhz*1e6}
.param f_lo={2*f_rf/3}
.param supply={vdd - supply_step}
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
* Both sources rise over 0.3 ns, because a hard start kicks the quad into forward Vbc.
* second_tone adds a tone of the same level 250 MHz above, for the two-tone bench.
brf rf_src 0 v=rf_emf*min(time/0.3e-9, 1)*(sin(2*pi*f_rf*time + rf_phase*pi/180) + second_tone*sin(2*pi*(f_rf + 250e6)*time))
rrf rf_src rf_in 50
blo lo_src 0 v=lo_emf*min(time/0.3e-9, 1)*sin(2*pi*f_lo*time)
rlo lo_src lo_in 50

* chip on one supply
vvcc vcc 0 {supply}
xdut rf_in lo_in if_p if_n vcc 0 furlrx

* 100 ohm differential IF load
rload if_p if_n 100

* KLU factors the matrix that the extracted core's coupling capacitances fill in. Before the MOS
* fingers were merged it ran about four times faster than ngspice's default sparse solver. Now
* the two take about as long at tt, but the default solver's factorisation takes eight times as
* long over a 10 ns record at ff_cold.
.option method=gear reltol=1e-4 klu

* Each deck solves its operating point by ngspice's optran, a 4 us transient from zero at 1 ns
* steps with every source on, given again after every reset, which clears it. Newton, gmin and
* source stepping find the whole chain's DC point only by chance (at ss_cold they failed at 1.38 V
* and 1.40 V and passed at 1.39 V, and they failed at ff_cold with the extracted core), and a failed
* attempt leaves NaN in an HBT thermal node, which KLU cannot factor. The start ends within 0.2 uV
* of the DC solution and takes the bias core through its own start-up. Steps of 1 ns and 0.2 ns
* give the same operating point to every digit written, and 1 ns takes a quarter of the time.
* Steps of 1 ns once failed at ss_hot on the lowered supply, on an earlier circuit.
