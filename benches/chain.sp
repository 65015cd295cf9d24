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

  * solve the operating point by a transient from a cold start
  * Newton, gmin and source stepping find the whole chain's DC point only by chance (they failed
  * at ff_cold with the extracted core), and a failed attempt leaves NaN in an HBT thermal node,
  * which KLU cannot factor. A 4 us start from zero with every source on ends within a microvolt
  * of the DC solution and takes the bias core through its own start-up. Steps of 1 ns failed
  * at ss_hot on the lowered supply. Reset clears optran.
  optran 0 0 0 0.2n 4u 0
  tran 0.5p 10n 0 0.5p
  write chain_low_p{$phase}.raw
end
.endc
.end
