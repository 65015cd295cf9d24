* chain fixture: sources, chip and load

* antenna and LO sources, 50 ohm each
.param rf_dbm=-40 rf_phase=0 supply_step=0
.param supply={vdd - supply_step}
.param rf_emf={sqrt(8*50*1e-3*10**(rf_dbm/10))}
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
vrf rf_src 0 sin(0 {rf_emf} 24e9 0 0 {rf_phase})
rrf rf_src rf_in 50
vlo lo_src 0 sin(0 {lo_emf} 16e9 0 0 0)
rlo lo_src lo_in 50

* chip on one supply
vvcc vcc 0 {supply}
xdut rf_in lo_in if_p if_n vcc 0 furlrx

* 100 ohm differential IF load
rload if_p if_n 100

.option method=gear reltol=1e-4
