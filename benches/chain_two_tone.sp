furlrx chain: two tones 250 MHz apart for the transistors' IM3
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp
.include benches/chain_save.sp

.control
* run two levels, each tone at the level given
alterparam second_tone=1
foreach dbm -40 -35
  alterparam rf_dbm=$dbm
  set tag = high
  if $dbm < -37
    set tag = low
  end
  reset

  * solve the operating point by a cold-start transient, as chain_fixture.sp explains
  optran 0 0 0 1n 4u 0
  tran 0.5p 14n 0 0.5p
  write chain_tone_{$tag}.raw
end
.endc
.end
