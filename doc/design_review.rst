Design review
=============

The plan of furlrx was reviewed before design work started, by reading it against the specification and working concrete cases through it by calculation from the kit's model cards. No circuit was simulated for those cases, so their figures are estimates. Each finding below was fixed in the plan, and no limit of the specification was eased. The last column names the test or run that covers it. A second set of cases, C1 and C2, came from a later reading of the plan and is entered the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The base inductor on Q2 turns the real part into Q2's emitter negative through Q2's Cmu long before w^2 Lb Cpi reaches 1. With Q2 of two Nx=10 devices at tt the LNA input real part falls to 2.5 ohm at w^2 Lb Cpi = 0.5 and to -10.9 ohm at 0.6 (S11 of +2.2 dB). At ss_cold, 0.5 is already negative above 36 GHz. Port K and delta cannot see a pole inside the LNA.
     - Lb is sized for w^2 Lb Cpi of 0.2 to 0.3, with Cpi including cbeo. The real part into Q2's emitter is held above 0 from 1 to 50 GHz at every corner. A bias kick with no RF must ring down.
     - ``lna_sp.ze_min_ohm`` and ``lna_sp.lb_cpi`` at every corner, and the project's row lna_ring_down (``lna_kick.kick_decay_ratio``) at every corner
   * - R2
     - serious
     - The first level plan of 9 dB left out the IF pole (25 to 30 fF on 400 ohm), the follower's re and rb over beta against 50 ohm, the LO's loss against 2/pi and the quad sink's 55 to 85 fF at 24 GHz. With them tt came near 6 dB and ss_hot (rsil 1.42 times, follower 1/gm up) at 3 to 5.9 dB.
     - Target 12 dB at tt and at least 7 dB at the worst corner. RL of 300 ohm with no shunt capacitor, a follower current that does not fall as 1/R, the quad sink's capacitance budgeted, and a gain table per corner with every term.
     - ``chain.cg_db`` at every corner, the gain table in the design notes
   * - R3
     - serious
     - Ground-referenced stacks did not fit under 1.38 V. A PTAT current times rsil grows 1.62 times from -40 C to 105 C, so the gm cascode base needed 1.40 V cold and 1.57 V hot, and Q2's base 1.36 to 1.51 V, before any PMOS compliance. Sources in triode let the stacks follow vcc.
     - No gm cascode. Large degenerated gm devices whose self-heating term stays under 0.01 dB. Q2's base at vcc, since Q1's current is forced. Temperature-flat drops for every Vce, and every base feed's PMOS compliance in the headroom table at ss_cold and ss_hot.
     - ``chain_supply.gain_shift_db`` at every corner, each bias source's Vds at 1.38 V at ss_cold and ss_hot in the design notes
   * - R4
     - serious
     - The loaded-Q budget assumed a 5% shift and 0.7 dB a node. At ss_hot rsil raises a Q of 4 to 5.1, and a node dominated by junction capacitance shifts 7.5% (2 dB). At ff_cold it shifts 9.8%.
     - Every tuned node at a loaded Q of at most 4 at ss_hot (about 3 at tt), each node's shift worked out from its own mix of capacitance in the gain table.
     - ``chain.cg_db`` at ss_hot and ff_cold
   * - R5
     - moderate
     - RF - LO and 2LO - RF both fall on 8 GHz, so one run reads their phasor sum, which depends on the start phases of the sources (0.1 to 1.5 dB either way). A single-ended LO puts 16 GHz on the tail node and a second harmonic into the switching.
     - Every chain figure is taken from two runs at RF phases 0 and 90 degrees, which separate the wanted product G1 from the image G2. The LO is driven differentially from a balun.
     - ``chain.cg_db`` (G1) and ``chain.image_dbc``
   * - R6
     - moderate
     - A balun of two coupled coils has no centre tap, so the gm bias reaches nothing.
     - Three coupled coils with a centre tap.
     - The chain's operating point: Q3 and Q4 at 1.0 mA a side at tt, read from the mixer's bias point
   * - R7
     - moderate
     - The noise cascade took the 12 dB port voltage gain as a Friis gain (the available gain is near 6 dB) and came out at 8.4 dB, not 6. A .noise with the LO frozen counts the wrong bands. The mixer alone is at least 1.2 kohm at the gm bases.
     - Noise budgeted as resistance at the gm bases (the mixer and IF buffer at most 2.3 kohm, the LNA gain raised), and a band-by-band estimate.
     - ``cascade_noise.nf_estimate_db`` (stretch)
   * - R8
     - moderate
     - Q2's collector follows vcc, so its Cjc detunes the LNA tank by 0.1 to 0.16% on a 50 mV step, 0.02 to 0.07 dB at ss_hot where the tank sits off its centre.
     - Q2's junctions at most 15% of the tank capacitance, supply shares of 0.07 dB over the blocks with 0.03 dB held back.
     - ``chain_supply.gain_shift_db`` at every corner
   * - R9
     - moderate
     - Emitters sit lowest at ff_cold, where the LO buffer's off device sees about 1.40 V. On a fast ramp the lower device of a stack conducts first and the upper one can see 1.5 to 1.58 V. A single 10 us ramp shows neither a fast nor a slow ramp.
     - Start-up on ramps of 100 ns, 10 us and 1 ms, and Vce worked out at ff_cold.
     - ``startup.vce_max_v``, ``startup.core_ua`` and ``chain.vce_max_v`` at every corner
   * - R10
     - moderate
     - Q1's base current across 2 kohm sets Q1 at 0.65 to 0.89 of its mirror's target (beta 470 to 2400).
     - The same resistor, scaled, in the mirror's own base.
     - ``lna_sp.q1_ma`` at every corner
   * - R11
     - moderate
     - The power table booked no bias stacks, and the IF buffer took twice its first share with no stated reason.
     - 25.5 mW booked with the stacks, and the reason for the mixer and follower currents given (every stage's current swing near 40% of its bias at the 1 dB test point).
     - ``chain.power_mw`` at tt
   * - R12
     - moderate
     - The supply-step shares added up to exactly 0.1 dB.
     - 0.07 dB over the blocks, 0.03 dB held for extraction and for the difference of two transients.
     - ``chain_supply.gain_shift_db``
   * - R13
     - moderate
     - The CPU estimate counted 13 chain transients where the bench table implies about 33, and every fault reruns its row at every corner.
     - About 80 transients counted, and the first chain deck is timed.
     - The recorded time of the first chain deck and of the whole CI run, in the design notes
   * - C1
     - moderate
     - G1 is complex, but the supply row compares only its size. On a 50 mV step the gm collectors follow vcc and their Cbc moves about 1%, which can turn the phase of a Q = 3 fold node by about 0.9 degrees while its amplitude barely moves. One degree over the chain gives, with 20 mV of ripple, a sideband near -49 dBc that the 0.1 dB row passes.
     - The chain's supply bench also prints the phase change of G1 and the ghost sideband level worked out from the complex change of G1 (``chain_supply.ghost_dbc``), and the model takes the complex slope for its ripple record. The 0.1 dB row stays.
     - the project's rows supply_ghost_sideband (``chain_supply.ghost_dbc`` at most -53 dBc) and model_ghost_sideband (``model.ghost_dbc``, the model's chirp record with the complex supply slope), and ``chain_supply.phase_shift_deg`` at every corner
   * - C2
     - moderate
     - The gm pair's collectors sit at vcc through coils and their emitters only I Rdeg above ground (about 80 mV at -40 C), so their Vce reaches 1.50 V at ff_cold before any signal, and passes it at -25 dBm input where no run measured Vce.
     - A common drop of at least 0.15 V under Q3 and Q4, and Vce taken over every chain transient, the -25 dBm runs included.
     - ``chain.vce_max_v`` (over the -40 dBm and -25 dBm runs), ``chain_supply.vce_max_v``

Review of the first circuit
---------------------------

The first circuit, with every block on transistors, was read again against the specification, and each case below was confirmed with the shortest simulation that shows it. Figures are from the schematic unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R14
     - serious
     - After a 100 ns ramp the IF followers carried the whole supply for 0.3 to 0.6 us at every corner (1.574 V at ff_cold, 1.573 V at tt with 1.58 V), because their sinks turned on before the follower bases rose.
     - The feed and stack PMOS devices are 16 times smaller, and a 100 ns low-pass holds the sink feed's gate, so the sinks rise about 200 ns after the bases. The followers reach at most 1.396 V. The start-up record runs 3 us past each ramp.
     - ``startup.vce_max_v`` at every corner (vce_max_startup) and at 1.58 V with every process (vce_max_startup_top_supply)
   * - R15
     - serious
     - The LNA's Q2 base reference was carried to ground by one HBT, which reached 1.518 V at tt and 1.557 V at ss_cold on a 100 ns ramp to 1.58 V, because the overdriven core pulled its tap down.
     - A diode-connected HBT sits over the multiplier device, and neither sees more than 0.92 V. Bounding the core's overdrive is open after three attempts (design notes, Bias), because a faster release lets the LO tail lead its bases.
     - ``startup.vce_max_v`` at 1.58 V with every process; ``chain.vce_max_v``
   * - R16
     - serious
     - Below 1.5 V of supply no start-up run can miss 1.5 V, and the core ran 2.2 to 5.4 times its settled current at the end of a 100 ns ramp with only a 5 uA floor on it.
     - The start-up bench also runs at 1.58 V with every process corner, and the core current 1 us after each ramp must lie within 10% of its settled value. The overdrive at the ramp end itself is listed as open.
     - the project's rows vce_max_startup_top_supply and bias_core_settling (``startup.core_settle_pct``)
   * - R17
     - moderate
     - The IF follower sinks sat at 0.23 to 0.25 V of Vce at ss_cold, because their drop was PTAT.
     - The sink base replica is a Vbe multiplier on a PTAT foot, which gives 0.32 to 0.35 V at every corner.
     - the sink table in the design notes; ``chain_p1db.compression_db``
   * - R18
     - moderate
     - The chain read its window before the IF buffer settled: 12.958 dB at 2.5 ns against 12.905 dB settled at tt.
     - The chain records run 10 ns. One 40 ns record per corner (``make settle``) places the window, which lies within 0.013 dB of settled at every corner run.
     - ``chain_settle``, recorded in the design notes
   * - R19
     - moderate
     - At the cold slow corner every bench's operating point came from ngspice's pseudo-transient fallback, which no DC solution confirms.
     - Each small-signal bench compares its operating point with the state 2.5 us after a 100 ns supply ramp, node by node, and holds the difference to 0.5 mV. The chain benches take theirs from a 4 us transient from zero (optran), because the DC solution of the whole chain with the extracted core also failed at ff_cold and ss_cold. ``.ac`` and ``.noise`` read wrong after optran, so ``cascade_noise`` and the model's LNA and IF buffer deck solve Newton's point with the node voltages of that transient as nodesets.
     - the project's rows lna_sp_operating_point, lna_noise_operating_point and cascade_noise_operating_point, and the model bench's agreement with the chain at ff_cold
   * - R20
     - moderate
     - The phasor's straight-line interpolation turned the 40 GHz RF + LO line into -78 dBc of image, so ``chain.image_dbc`` read the measurement.
     - The phasor integrates a cubic spline through the simulator's points. The chain now reads -106 dBc at tt on the schematic, and the image it reads on the extraction comes from the drawn core's imbalance.
     - the test case of a 40 GHz tone 10 dB under an 8 GHz one, below -100 dBc; the project's rows image_rejection and image_rejection_mismatch

Review of the drawn core
------------------------

The circuit with the mixer and LO buffer drawn was read again against the specification, with confirming runs on the extracted core. The entries below are those that the sign-off's benches and rows answer.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - serious
     - The first drawn mixer ran its 24 GHz current nets 100 to 165 um along 0.5 um Metal3 (18 to 29 ohm end to end, 0.1 to 0.16 nH), and the C-only extraction simulated none of it. Put back by estimate at the device ends, the routes took the conversion gain at ss_hot from 8.95 dB to 5.7 to 7.7 dB.
     - The mixer and LO buffer are redrawn to a floorplan with every route drawn by the script, and each signal route is read back from the GDS and its series R put into the extraction that every bench simulates, with its L in a chain bench of its own. Shorter but wider routes carried more capacitance than the first drawing, so the fold coils went from 300 to 160 pH and the balun's secondary halves from 300 to 260 pH.
     - the drawn cells' route rows (mixer_route_r_24ghz and the others, with the planted fault mixer_rf_plate_without_vias); conversion_gain at every corner on the netlist with the routes; the project's row conversion_gain_route_inductance
   * - R22
     - serious
     - A 100 ns ramp to 1.58 V at ss_hot overdrives every block: the PTAT core peaks at 170 uA against 22 uA settled, Q2 at 26 mA with 40 K of self-heating, and the supply at 61 mA against 15.9 mA running.
     - Open. The fix comes with the power-down mode, whose wake-up is a start-up at every frame and whose bounded kick and output mirrors bound the start-up too.
     - signoff/pending (core_overdrive), until the start-up and wake benches print the peak supply current and self-heating with rows at 1.5 times the running current and 20 K
   * - R23
     - moderate
     - Eight mismatch samples at tt show no yield. The worst image sample was -37.4 dBc, and zero failures in eight show only 69% yield at 95% confidence. The image without mismatch is worst at ff_cold, and the LO swing is smallest at ss_cold, and neither corner had mismatch samples.
     - The image under mismatch is judged as mean plus 3 sigma over 30 samples at tt, ff_cold and ss_cold, on a bench of two 2 ns chain records (``chain_image``). The ratio of the two products settles long before the gain does, and the bench reads within 0.5 dB of the chain's 10 ns records on the samples compared in the design notes. The row is missed at tt (-24.4 dBc) and ss_cold (-28.0 dBc), although no sample is worse than -36.9 dBc, because a few samples with deep nulls widen the spread in dB. It stands in signoff/pending.
     - the project's row image_rejection_3sigma (``chain_image.image_dbc``, statistic 3sigma), listed as open; the eight-sample row image_rejection_mismatch stays
   * - R24
     - moderate
     - ``chain_p1db`` printed ``vce_max_v`` (1.422 V at ff_hot in the 0.3 ns source start) but no row held it, nor the largest Vce of ``chain_supply`` or of any other transient bench.
     - Every transient bench of the sign-off prints the largest Vce over every HBT in every transient it runs, and a project row holds each to 1.5 V. ``lna_kick`` writes no record of its own, so it runs through a script that adds one.
     - the project's rows vce_max_compression, vce_max_supply_step, vce_max_model_chain, vce_max_cascade_noise, vce_max_lna_kick and vce_max_image_mismatch, beside the locked vce_max and vce_max_startup
   * - R25
     - moderate
     - The LO nets between the drawn LO buffer and mixer were drawn nowhere and carried no wire load. The sign-off's values marked every figure "schematic" while the README called them extracted. The LNA's xreturn was commented "as the reference" at 67 ohm against the reference's 77 ohm.
     - The LO buffer abuts the mixer's top edge with its outputs on the mixer's LO inputs, and the few microns between them are an estimated route in the LO path's wrapper. The README says that the sign-off marks the project's own extraction "schematic" and why. xreturn's comment gives its real reason.
     - the LO route in ``lo_path`` (cells/furlrx.sp); README
   * - R30
     - serious
     - Q2's base loop, out to Lb and back through its bypass to vcc and gnd, was unbudgeted, and 30 to 40 pH of drawn loop takes K under 1. The LNA benches built their circuit with an ideal vcc, so a route estimate in the top netlist would not have reached them.
     - The loop is drawn into the LNA as 18.3 pH of route, with Lb 72 pH so that the loop stays at 90 pH, a 2.4 pF bypass beside Q2 on a local supply node and a 54 pH feed from the supply. The routes between the blocks are in wrappers that every bench uses, lna_sp and lna_kick included.
     - ``lna_sp.k_min`` (rollett_k), ``lna_sp.ze_min_ohm`` (cascode_node_resistance) and the project's row lna_ring_down at every corner
