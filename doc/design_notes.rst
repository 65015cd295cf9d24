Design notes
============

These notes keep the design failures met while furlrx was built, each with its cause and fix, and the tables the design review asked for. Figures name the run that made them. All of them come from the schematic (no block is drawn yet) unless a line says otherwise.

Design failures
---------------

Bias
~~~~

* The core started only at 1.41 V on the 100 ns ramp at tt and not at all at ss_cold. The mirror gate (12 to 19 pF at L = 4 um, nearly all of it to vcc) rode up with the supply. The mirror channels were shortened to 2 um (3 to 5 pF), the start-up pull-down ``xmkick`` widened to 200 um, and a 1 pF capacitor from vcc to its gate added, so the kick acts during a fast ramp.
* The first start-up branch, with a weak pull-up, stopped the 1 ms ramp with "timestep too small" (a NaN on an HBT thermal node). It runs with default options since the start-up fix.
* A pull-up gate on vcc or a sense gate on the mirror node did not make a clean planted fault, because the kick capacitor still starts the core or the core runs 6 to 10 times too high and fails only at ss_cold. The planted fault puts the pull-down's drain on the diode node, which leaves the core off at every corner.

IF buffer
~~~~~~~~~

* A 10 kohm rsil base feed added about 34 fF at each end. The bases are fed by a small hv PMOS pass device with its gate at ground, and a scaled copy sits in the replica's base.
* A 25 uA base stack was starved by the follower base currents (up to 11 uA at ss_hot), which pushed the sinks into triode. The stack runs at about 60 uA.
* The follower current moved 0.5% on a 50 mV supply step, because the drain of the NMOS copy feeding the stack followed vcc. It is cascoded from the ib node, and the stack PMOS is 4 um long.
* A 0.07 V PTAT overdrive on the sinks left their current widely spread (0.38 mA at ss_hot, in triode). The overdrive is 0.23 V and the reference NMOS is wider.
* Nx=4 followers gave 0.64 at 8 GHz, because re is 7.1 ohm and a 440 um sink drain (about 0.6 pF) cost 0.5 dB. The sinks are 320 um and the followers Nx=6.
* On the 100 ns ramp the follower Vce reached 1.497 V at ff_cold, because the base bias was decoupled to ground and held the bases down. The decoupling capacitor goes to vcc.

Mixer and LO buffer
~~~~~~~~~~~~~~~~~~~

* The ib diode at 40/2 um sat at 0.99 V at ss_cold, because the hv NMOS threshold is high. It is 240/4 um, which gives 0.83 V.
* Quad sinks at L = 0.5 um mirrored from a 2 um diode ranged from 0.61 to 1.47 mA over the corners, because the two lengths have different thresholds. The sinks mirror their own 0.5 um diode.
* The gm reference current moved 0.65% on the 50 mV step through the turnaround NMOS and the PMOS output conductance. 4 um channels bring it to 0.39%.
* An ideal 100 uA reference in the development benches made every I R drop 1.42 times too large at ss_hot, because the real reference scales as 1/R. Blocks are now checked with the real bias block.
* The quad reached 0.42 V of forward Vbc at ss_hot. A smaller quad base drop gives 0.23 V.
* The LO buffer saturated at ss_hot (0.41 V forward Vbc) from a 0.345 V differential input and the overshoot of a 300 pH peaking coil. The LO balun secondary is 400 pH and the peaking coils 150 pH.
* The mixer's gain started at -1.6 dB. The IF node carried 55 fF against 300 ohm, so RL was narrowed from 2 to 1.5 um, and Rdeg lowered from 125 to 104 ohm (gm Rdeg = 4).
* One cell per quad device lost 1 dB, because the higher quad emitter impedance gives away gm current at the fold node. Each quad device is two cells.
* An abrupt start of the RF and LO sources kicked the quad into 0.57 V of forward Vbc. The bench sources ramp in over 0.3 ns.

Whole chain
~~~~~~~~~~~

* ngspice's ``vecmax(a, b)`` forms a complex number, so the first start-up bench read Vce too low. Vce is now taken by one script over every npn13G2 of the flattened netlist, in every transient.
