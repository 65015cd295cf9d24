furlrx chain image: the 2LO - RF product over a short record, for the mismatch samples
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/chain_fixture.sp
.include benches/chain_save.sp

.control
* run at RF phases 0 and 90 degrees, each from a cold-start operating point
* The record stops at 2 ns. The IF buffer's slow recovery scales both products alike in the
* two runs, so their ratio has settled long before the gain has.
* The cold start takes 10 ns steps, which end on the same operating point as 1 ns steps in
* half the time. measure.deckrun runs the deck again at 1 ns when a record is not finite,
* because at ss_hot on the lowered supply 10 ns steps left NaN in every node.
foreach phase 0 90
  alterparam rf_phase=$phase
  reset
  optran 0 0 0 10n 4u 0
  tran 0.5p 2n 0 0.5p
  write chain_image_p{$phase}.raw
end
.endc
.end
