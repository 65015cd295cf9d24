furlrx chain: gain at -40 and -25 dBm for compression
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp
.include benches/chain_save.sp

.control
* run both RF levels at RF phases 0 and 90 degrees
foreach dbm -40 -25
  alterparam rf_dbm=$dbm
  set tag = high
  if $dbm < -30
    set tag = low
  end
  foreach phase 0 90
    alterparam rf_phase=$phase
    reset

    * solve the operating point by a cold-start transient, as chain_fixture.sp explains
    optran 0 0 0 1n 4u 0
    tran 0.5p 10n 0 0.5p
    write chain_{$tag}_p{$phase}.raw
  end
end
.endc
.end
