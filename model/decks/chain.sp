furlrx model: transistor chain at -40 dBm, as benches/chain.sp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/passives.sp
.include @ROOT@/cells/furlrx.sp
.include @ROOT@/benches/chain_fixture.sp
.include @ROOT@/benches/chain_save.sp

.control
* run at RF phases 0 and 90 degrees, each from a cold-start operating point
foreach phase 0 90
  alterparam rf_phase=$phase
  reset
  optran 0 0 0 1n 4u 0
  tran 0.5p 10n 0 0.5p
  write chain_low_p{$phase}.raw
end
echo "chain_done = 1"
.endc
.end
