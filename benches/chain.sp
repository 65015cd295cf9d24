furlrx chain: conversion gain, image, power and Vce at -40 dBm
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp
.include benches/chain_save.sp

.control
* run at RF phases 0 and 90 degrees to part the wanted product from the image
foreach phase 0 90
  alterparam rf_phase=$phase
  reset

  * solve the operating point by a cold-start transient, as chain_fixture.sp explains
  optran 0 0 0 1n 4u 0
  tran 0.5p 10n 0 0.5p
  write chain_low_p{$phase}.raw
end
.endc
.end
