furlrx chain band: conversion gain from 23.5 to 24.5 GHz with the LO at two thirds of RF
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp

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
