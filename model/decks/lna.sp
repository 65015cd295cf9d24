furlrx model: LNA compression with the LO off
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/passives.sp
.include @ROOT@/cells/furlrx.sp

* antenna source, 50 ohm
.param rf_emf=0
* The tone rises over 0.3 ns, as in the chain.
brf rf_src 0 v=rf_emf*min(time/0.3e-9, 1)*sin(2*pi*24e9*time)
rrf rf_src rf_in 50

* LO source off, its 50 ohm still on the LO balun
rlo lo_in 0 50

vvcc vcc 0 {vdd}
xdut rf_in lo_in if_p if_n vcc 0 furlrx
rload if_p if_n 100

.save v(rf_src) v(xdut.rf_p) v(xdut.rf_n) v(xdut.xbias.ptat)
.option method=gear reltol=1e-4 klu

.control
* run the small and the large tone, each from a cold-start operating point
foreach dbm -40 -25
  set tag = high
  alterparam rf_emf = @EMF_HIGH@
  if $dbm < -30
    set tag = low
    alterparam rf_emf = @EMF_LOW@
  end
  reset
  optran 0 0 0 @OPTRAN_STEP@ 4u 0
  tran 1p @LNA_STOP@ 0 1p
  write lna_{$tag}.raw
end
echo "lna_done = 1"
.endc
.end
