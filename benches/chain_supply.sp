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

    * solve the operating point by a cold-start transient, as chain_fixture.sp explains
    * Steps of 1 ns failed at ss_hot on the lowered supply with the redrawn core, so this deck
    * keeps 0.2 ns steps.
    optran 0 0 0 0.2n 4u 0
    tran 0.5p 10n 0 0.5p
    write chain_{$tag}_p{$phase}.raw
  end
end
.endc
.end
