furlrx chain band: conversion gain from 23.5 to 24.5 GHz with the LO at two thirds of RF
.include cells/passives.sp
.include cells/furlrx.sp

* antenna and LO sources, 50 ohm each, the LO tracking the RF so that the IF is RF/3
.param rf_mhz=24000 rf_phase=0
.param f_rf={rf_mhz*1e6}
.param f_lo={2*f_rf/3}
.param rf_emf={sqrt(8*50*1e-3*10**(-40/10))}
.param lo_emf={sqrt(8*50*1e-3*10**(-5/10))}
* Both tones rise over 0.3 ns, as in the chain fixture, to keep the quad out of forward Vbc.
brf rf_src 0 v=rf_emf*min(time/0.3e-9, 1)*sin(2*pi*f_rf*time + rf_phase*pi/180)
rrf rf_src rf_in 50
blo lo_src 0 v=lo_emf*min(time/0.3e-9, 1)*sin(2*pi*f_lo*time)
rlo lo_src lo_in 50

* chip on one supply, 100 ohm differential IF load
vvcc vcc 0 {vdd}
xdut rf_in lo_in if_p if_n vcc 0 furlrx
rload if_p if_n 100

.option method=gear reltol=1e-4 klu

* vectors that measure.chain reads
.save v(rf_src) v(if_p) v(if_n) v(vcc) i(vvcc) v(xdut.xbias.ptat)

.control
* run each RF frequency at RF phases 0 and 90 degrees to part the wanted product from 2LO - RF
foreach mhz 23500 23750 24000 24250 24500
  alterparam rf_mhz=$mhz
  foreach phase 0 90
    alterparam rf_phase=$phase
    reset

    * solve the operating point by a cold-start transient, as the chain fixture explains
    optran 0 0 0 0.2n 4u 0
    tran 0.5p 10n 0 0.5p
    write chain_{$mhz}_p{$phase}.raw
  end
end
.endc
.end
