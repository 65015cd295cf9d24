furlrx cascade_noise: transient conversion gain for the noise estimate
* The transients run here rather than in cascade_noise.sp, because .noise rules out KLU there
* and the default solver took three times as long at ff_cold. KLU cannot start from the noise
* deck's nodeset (ngspice stops with "out of memory"), so each transient starts from its own
* cold-start operating point at 10 ns steps, run again at 1 ns by measure.deckrun when a record
* is not finite, as in chain_image.sp.
.include cells/passives.sp
.include cells/furlrx.sp
.include benches/cascade_fixture.sp
.include benches/chain_save.sp
.save v(celsius)

.option method=gear reltol=1e-4 klu

.control
* convert at RF phases 0 and 90 degrees, each from a cold-start operating point
alterparam sources_on=1
foreach phase 0 90
  alterparam rf_phase=$phase
  reset
  optran 0 0 0 10n 4u 0
  tran 0.5p 10n 0 0.5p
  write chain_cascade_p{$phase}.raw
end
.endc
.end
