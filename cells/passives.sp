* furlrx coil and balun models

* Coil with Q = 15 at the frequency it serves
.subckt coil a b l=1n f=24e9
rloss a mid {6.283185307*f*l/15}
lcoil mid b {l}
.ends coil

* Balun as three coupled coils, secondary split at a centre tap
* Dots sit on p1, s1 and ct, so s1 swings with p1 and s2 against it.
.subckt balun p1 p2 s1 ct s2 lp=1n ls=0.5n k=0.7 ks=0.7 f=24e9
rprimary p1 pmid {6.283185307*f*lp/15}
lprimary pmid p2 {lp}
rupper s1 umid {6.283185307*f*ls/15}
lupper umid ct {ls}
rlower ct lmid {6.283185307*f*ls/15}
llower lmid s2 {ls}
kpu lprimary lupper {k}
kpl lprimary llower {k}
kul lupper llower {ks}
.ends balun
