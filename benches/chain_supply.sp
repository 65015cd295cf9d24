furlrx chain: conversion gain at the corner's supply and 50 mV below
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp
.include benches/chain_save.sp

.control
* run both supplies at RF phases 0 and 90 degrees
foreach step 0 0.05
  alterparam supply_step=$step
  set tag = drop
  if $step < 0.01
    set tag = nom
  end
  foreach phase 0 90
    alterparam rf_phase=$phase
    reset

    * solve the operating point by a transient from a cold start
    * Newton, gmin and source stepping find the DC point of the whole chain only by chance (at ss_cold
    * they failed at 1.38 V and 1.40 V and passed at 1.39 V), and a failed attempt leaves NaN in an
    * HBT thermal node, which KLU cannot factor. A 4 us start from zero with every source on ends within
    * 0.2 uV of the DC solution and takes the bias core through its own start-up. Steps of 1 ns failed
    * at ss_hot on the lowered supply and 0.5 ns passed, so 0.2 ns is used. Reset clears optran.
    optran 0 0 0 0.2n 4u 0
    tran 0.5p 10n 0 0.5p
    write chain_{$tag}_p{$phase}.raw
  end
end
.endc
.end
