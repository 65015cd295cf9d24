furlrx chain_settle: one long chain record per corner, for the window of the chain benches
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp

.control
* run 40 ns at RF phases 0 and 90 degrees, -40 dBm
foreach phase 0 90
  alterparam rf_phase=$phase
  reset
  save v(rf_src) v(if_p) v(if_n) v(vcc) i(vvcc) v(xdut.xbias.ptat)

  * solve the operating point by a cold-start transient, as chain_fixture.sp explains
  optran 0 0 0 1n 4u 0
  tran 0.5p 40n 0 0.5p
  write chain_settle_p{$phase}.raw
end
.endc
.end
