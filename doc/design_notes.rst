Design notes
============

These notes keep the design failures met while furlrx was built, each with its cause and fix, and the tables the design review asked for. Figures name the run that made them. The tables of the first circuit come from the schematic. The LO buffer and mixer are now drawn, and a figure from their extraction says so.

Gain per corner
---------------

The table splits the conversion gain into stage gains, read from the chain bench's -40 dBm runs at RF phases 0 and 90 degrees by ``python3 -m measure.gain_table build/signoff/furlrx/spec/chain tt ss_cold ss_hot ff_cold ff_hot`` after ``signoff run signoff/furlrx.toml`` (commit c3e4b98, mixer and LO buffer extracted, the other blocks as schematics). The LNA's gain runs from the matched port (half the source EMF) to the gm bases at 24 GHz, differential. The mixer's runs from the gm bases to its IF load nodes, and the IF buffer's from those nodes to the 100 ohm load, both for the wanted product at 8 GHz with the image separated. The LO swing is the 16 GHz amplitude between the quad bases.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA (dB)
     - Mixer (dB)
     - IF buffer (dB)
     - Conversion gain (dB)
     - LO at quad bases (V peak)
   * - tt
     - 20.57
     - -1.40
     - -2.83
     - 13.33
     - 0.32
   * - ss_cold
     - 18.63
     - -2.03
     - -3.28
     - 10.31
     - 0.25
   * - ss_hot
     - 19.34
     - -4.10
     - -3.29
     - 8.95
     - 0.31
   * - ff_cold
     - 19.38
     - 0.09
     - -2.43
     - 14.03
     - 0.30
   * - ff_hot
     - 21.78
     - -0.77
     - -2.49
     - 15.50
     - 0.39

On the schematic (commit cea2638) the LNA gave 17.5 to 18.4 dB and the chain 10.9 to 13.4 dB. The extraction's gm-base wiring centres the LNA and RF balun on 24 GHz, which raises the LNA by 2 to 4 dB, and the lower tank load takes 1.2 dB of that back (the drawn core, below).

On the schematic the LNA held its gain within 0.9 dB over the corners because its tank (peaking near 27 GHz alone) and the step-up RF balun form a double-tuned pair, which keeps 24 GHz on a flat part of the response when the tank shifts. The mixer loses 1.3 dB from tt to ss_hot and the IF buffer 0.5 dB. The plan's terms are seen in these figures as follows. The IF pole is the mixer's 300 ohm loads against the quad collectors and the IF buffer's 21 fF input. The follower's 1/gm, re and rb over beta work against 50 ohm a side, and give 0.73 at tt and 0.68 at ss_hot. The LO runs at 0.28 to 0.46 V peak, above the planned 0.25 V, because the mixer's gain fell at a smaller swing. The quad sinks put about 150 fF on each fold node, which the 300 pH fold coils tune out. The fold node's loaded Q is about 1, set by the quad's emitter resistance rather than an rsil resistor. These terms were not simulated one by one, so the table gives their sum per stage only.

Supply step
-----------

``chain_supply`` runs the chain at the corner's supply and 50 mV below it. The ghost sideband is the level of each sideband that 20 mV of supply ripple puts on a beat tone, worked out from the complex change of G1. The figures come from the sign-off run of commit c3e4b98 (mixer and LO buffer extracted). Each operating point comes from a 4 us cold-start transient at 0.2 ns steps, which ended within 0.2 uV and 35 uK of a converged Newton solution at ss_cold and ss_hot, because Newton's method found the whole chain's DC point at ss_cold only at some supplies (1.39 V but not 1.38 or 1.40 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain shift (dB)
     - Phase shift (degrees)
     - Ghost sideband (dBc)
   * - tt
     - 0.018
     - -0.038
     - -67.4
   * - ss_cold
     - 0.046
     - -0.358
     - -55.8
   * - ss_hot
     - 0.030
     - -0.130
     - -61.8
   * - ff_cold
     - 0.011
     - +0.001
     - -71.8
   * - ff_hot
     - 0.019
     - +0.164
     - -62.9

At ss_cold the LNA's Q2 base reference needs more than 1.38 V, so its PMOS feed leaves saturation at the low supply and Q2's base follows vcc, which gives most of the -0.42 degrees there.

Headroom at 1.38 V
------------------

The least drain-source voltage of each hv MOS current source over the lowered-supply runs of ``chain_supply`` (1.38 V) at ss_cold and ss_hot, from ``python3 -m measure.headroom build/signoff/furlrx/spec/chain_supply/CORNER chain_drop_p0.raw chain_drop_p90.raw``. Pass devices and switches (the IF buffer's base feeds, the start-up sense and pull-up devices) are left out, since they are not current sources.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - ss_cold (V)
     - ss_hot (V)
   * - xlna.xmpfeed
     - Q2 base reference feed
     - 0.021
     - 0.110
   * - xifbuf.xmcopy
     - IF base stack copy
     - 0.144
     - 0.224
   * - xmix.xmturn_cas
     - mixer turnaround cascode
     - 0.180
     - 0.155
   * - xmix.xmturn
     - mixer turnaround
     - 0.208
     - 0.331
   * - xmix.xmsink_p, xmsink_n
     - quad sinks
     - 0.212
     - 0.212
   * - xifbuf.xmcascode
     - IF base stack cascode
     - 0.220
     - 0.143
   * - xlobuf.xmpbias
     - LO base feed
     - 0.223
     - 0.332
   * - xifbuf.xmstack
     - IF base stack PMOS
     - 0.229
     - 0.191
   * - xmix.xmref
     - mixer ib diode
     - 0.235
     - 0.290
   * - xlobuf.xmtail
     - LO buffer tail
     - 0.238
     - 0.227
   * - xmix.xmtail
     - gm pair tail
     - 0.262
     - 0.365
   * - xmix.xmpquad
     - quad base feed
     - 0.286
     - 0.405
   * - xbias.xmlna, xmmix, xmlo, xmif
     - reference outputs
     - 0.44 to 0.54
     - 0.42 to 0.63

The LNA's Q2 base feed is in triode at ss_cold and 1.38 V, as described above. Every other source keeps at least 0.14 V.

Start-up
--------

Every ramp (100 ns, 10 us and 1 ms) now runs on 3 us past its end, which is about five times as long as the slowest block takes to settle after a 100 ns ramp (about 600 ns). The deck saves only the supply, the core current and the HBT terminal nodes. The largest Vce over the three ramps, from ``signoff sim signoff/furlrx.toml startup --schematic --samples 0`` at each corner and with ``--at vdd=1.58``, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest Vce (V)
     - Device
     - Core current at the ramp end over settled
   * - tt
     - 1.323
     - LO pair
     - 2.24
   * - ss_cold
     - 1.402
     - LO pair
     - 3.87
   * - ss_hot
     - 1.311
     - LNA reference xqref
     - 5.37
   * - ff_cold
     - 1.436
     - LO pair
     - 1.28
   * - ff_hot
     - 1.341
     - IF follower
     - 1.68
   * - tt at 1.58 V
     - 1.332
     - LO pair
     - 2.30
   * - ss_cold at 1.58 V
     - 1.419
     - LO pair
     - 4.01
   * - ss_hot at 1.58 V
     - 1.426
     - LNA reference xqref
     - 7.48

The core current 1 us after each ramp lies within 1e-4 % of its value 3 us after it at every corner, against the 10 % bound of the row bias_core_settling. The mixer's quad figures are in the mixer's own section below.

The core still runs up to 7.5 times its settled current at the end of a 100 ns ramp (ss_hot at 1.58 V). Three attempts to bound it are recorded under Bias below. Each pushed the LO pair over 1.5 V, because the LO buffer's base feed comes up ahead of its tail only while the core is overdriven. The LO tail must first be held until its bases are up, as the IF sinks now are, so this stays open.

IF follower sinks at -40 C
--------------------------

The sink Vce of the IF followers in the chain at -40 dBm, over the last nanosecond of the record, schematic. The least value dips with the LO ripple.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (V)
     - Least (V)
   * - tt
     - 0.345
     - 0.298
   * - ss_cold
     - 0.337
     - 0.304
   * - ss_hot
     - 0.345
     - 0.299
   * - ff_cold
     - 0.324
     - 0.273
   * - ff_hot
     - 0.350
     - 0.286

Operating points of the small-signal benches
--------------------------------------------

Newton's method finds the chain's DC point only by chance with the extracted core. It stalled in gmin stepping for over 20 minutes at ff_cold and fell back to a wrong state at ss_cold. ngspice's cold-start transient (``optran``, 4 us from zero, now at 1 ns steps, see Run time) finds it at every corner, and the chain decks start each transient from it. An ``.ac`` or ``.noise`` run after ``optran`` reads wrong, though. On the model's LNA deck at tt the two starts gave the same node voltages within 60 uV, yet the LNA's 24 GHz gain read 1.4 dB lower after ``optran``, and the cascaded noise bench's frozen quad read 3 dB lower. The small-signal runs therefore stay on Newton's point, and ``measure/nodeset.py`` seeds it (runs under ``work/stt`` at tt and ``work/sffc`` at ff_cold). It runs the bench's circuit through the cold-start transient, writes the node voltages with ``wrnodev``, and runs the bench with them as ``.nodeset`` cards, so Newton starts next to the answer. The model's LNA and IF buffer deck (``model/decks/static.sp``), ``lna_sp`` and ``cascade_noise`` run this way. At tt the seeded deck gives every printed figure of the unseeded one to the last digit, and at ff_cold it solves in 2 s.

Each small-signal bench (``lna_sp``, ``lna_noise``, ``cascade_noise``) writes its operating point, runs the same circuit through a 100 ns supply ramp from 0 V and 2.5 us beyond, and ``measure.opcheck`` prints the largest difference of any node voltage between the two (``op_drift_mv``). The project's rows hold it to 0.5 mV, which is 2 % of an HBT's current if it falls across one junction. The power-up transient runs after the bench's last operating point, because ngspice 45 writes into freed memory when an operating point is solved after a transient. In ``cascade_noise`` the ramp starts from the operating point at 0 V rather than with ``uic``, because with ``uic`` ngspice starts from the nodeset's voltages. The check leaves out the extraction's floating rsil bodies (see the drawn core below). ``lna_sp`` and ``lna_noise`` solve at reltol 1e-4, because at the default reltol the resting quad's collectors sat 1.6 mV from the settled transient at the ss_bcs_cold crossing. At reltol 1e-4 every analysis of ``lna_sp`` solved its own operating point through gmin stepping, and one of them ran for over 20 minutes at ff_cold, so ``lna_sp`` is seeded too. ``lna_noise`` solves Newton's point unseeded.

Reading the IF phasor
---------------------

The chain's phasor first interpolated each record with straight lines onto 64 points an IF period. The uneven time step of the simulator, which follows the LO's harmonics, modulated the interpolation error of the 40 GHz RF + LO line onto 8 GHz, so a pure 40 GHz tone 10 dB under the IF read -80 dBc of image. The phasor now fits a cubic spline through the simulator's points and integrates it over whole periods. The test case of that tone on a step modulated at 16, 32 and 48 GHz reads under -150 dBc, and the chain's image at tt reads -106 dBc (``chain`` at tt, schematic) where it read -77.6 dBc before.

The chain window
----------------

The chain's window is read over the last eight IF periods of its record. The LO's start knocks the IF follower bases down, and they recover with a time constant of about 2.5 ns, so the record was made longer rather than the recovery faster. ``make settle`` runs one 40 ns record per corner (``chain_settle``) and reads the gain over windows that end at 2.5, 8, 10, 16 and 40 ns. The table gives the gain at -40 dBm over each window. The tt record is of the schematic. The others ran with the drawn LO buffer's extraction and the mixer as a schematic, in ``signoff sim signoff/furlrx.toml chain_settle``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 2.5 ns (dB)
     - 10 ns (dB)
     - 16 ns (dB)
     - 40 ns (dB)
     - 10 ns less 40 ns (dB)
   * - tt
     - 12.944
     - 12.896
     - 12.892
     - 12.892
     - 0.003
   * - ss_cold
     - 12.064
     - 12.003
     - 11.997
     - 11.996
     - 0.007
   * - ss_hot
     - 10.860
     - 10.759
     - 10.748
     - 10.745
     - 0.013
   * - ff_hot
     - 13.115
     - 13.080
     - 13.078
     - 13.079
     - 0.002

The 16 ns and 40 ns windows agree within 0.001 dB at tt (0.002 dB at ss_hot). The former 2.5 ns window read up to 0.115 dB high (ss_hot), against 0.02 dB allowed, and 8 ns still read 0.024 dB high there, so the chain benches now stop at 10 ns. The ff_cold record did not finish within the bench's time limit on a loaded machine (one phase took 18 minutes) and is not in the table. Power over the window falls by about 1.5% between 2.5 ns and settled.

PTAT reference spread
---------------------

The PTAT core current, read over the chain's window at -40 dBm in the sign-off run's ``chain`` bench (``chain.core_ua``, commit c3e4b98, mixer and LO buffer extracted), is 24.97 uA at tt, 21.26 uA at ss_cold, 22.29 uA at ss_hot, 28.19 uA at ff_cold and 29.81 uA at ff_hot. Over the eight mismatch samples at tt it lies between 23.84 and 27.27 uA. Every block's bias is a copy of it, so the mismatch samples also spread the chain's power from 23.2 to 29.2 mW.

The same samples put the 2LO - RF image between -37.4 and -53.8 dBc, where the corners without mismatch read -48.7 to -57.2 dBc on the extraction. The row image_rejection_mismatch now judges 30 samples of a shorter bench at three corners (see image rejection under mismatch, below).

Crossings
---------

The crossing corners are in ``sweeps/furlrx_crossings.toml``: ss_cold_high (slow MOS, wcs passives and HBTs, -40 C, 1.58 V), ff_hot_low (fast, bcs, 105 C, 1.43 V), ss_bcs_cold (slow MOS with bcs passives and HBTs, -40 C, 1.43 V) and ff_wcs_hot (fast MOS with wcs passives and HBTs, 105 C, 1.58 V). The LNA's shortest bench is ``lna_sp``, the bias's is ``startup``, and the mixer, LO buffer and IF buffer have only the chain. ``make crossings`` runs the three benches at the four corners with the mixer and LO buffer extracted and writes the table below through ``tools/crossings_table.py``, which marks a failed run and exits with an error when one failed.

The table comes from one run of the crossings at commit 8a5a9c0 (``build/crossings``, the command of ``make crossings`` with ``-j 2``) on the extracted core, with the benches' operating points as committed: lna_sp on Newton's point seeded by its cold start, at reltol 1e-4, and the chain from its cold-start transient.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
   * - lna_sp
     - s11_max_db
     - -18.39
     - -17.49
     - -12.86
     - -12.34
   * - lna_sp
     - k_min
     - 9.015
     - 6.164
     - 7.271
     - 9.264
   * - lna_sp
     - delta_max
     - 0.7337
     - 0.7342
     - 0.7344
     - 0.7336
   * - lna_sp
     - ze_min_ohm
     - 4.836
     - 4.746
     - 3.764
     - 6.264
   * - lna_sp
     - q1_ma
     - 3.313
     - 4.792
     - 4.325
     - 3.283
   * - lna_sp
     - op_drift_mv
     - 0.007674
     - 0.05455
     - 0.01579
     - 0.04421
   * - chain
     - cg_db
     - 10.38
     - 15.44
     - 13.77
     - 9.365
   * - chain
     - image_dbc
     - -53.38
     - -57.3
     - -48.62
     - -54.3
   * - chain
     - power_mw
     - 21.37
     - 31.41
     - 24.62
     - 26.69
   * - chain
     - vce_max_v
     - 1.342
     - 1.243
     - 1.208
     - 1.422
   * - chain
     - core_ua
     - 21.32
     - 29.75
     - 28.08
     - 22.37
   * - startup
     - vce_max_v
     - 1.422
     - 1.275
     - 1.415
     - 1.341
   * - startup
     - core_ua
     - 21.32
     - 29.75
     - 28.08
     - 22.37

Every row is met at every crossing, and every run gave its figures. At 1.58 V the start-up's worst Vce is 1.431 V (ss_bcs_cold). In an earlier run, lna_sp at the default reltol left 1.6 mV of drift at ss_bcs_cold on the resting quad's collectors, and its power-up check transient stopped with "timestep too small" at ff_wcs_hot. Both came right with reltol 1e-4 and the gear method, and lna_sp has since been seeded with the cold start's node voltages as well.

ngspice 45 writes into freed memory when an operating point is solved after a transient in lna_sp's circuit (found with valgrind at ss_bcs_cold), and crashes with exit -11 where the memory layout allows. The power-up check transient of every small-signal bench therefore runs after all of its operating points.

The drawn core
--------------

The mixer (190 by 131 um) and the LO buffer pass DRC with no error and match LVS in their own configurations, and ``make wide_space`` finds no place closer than the kit's wide-line space rules ask, which signoff's DRC does not report where both lines are wide (see the README's layout section), where each block's power is taken on its extraction at tt (``signoff run signoff/furlrx_mixer.toml`` and ``furlrx_lo_buffer.toml``). Every bench of ``signoff/furlrx.toml`` simulates the C-only extraction of both cells (``make extract``), with the LNA, IF buffer and bias as schematics.

Magic writes every MOS finger as a device of its own, 283 in the mixer and 168 in the LO buffer, and the chain ran about 30 times slower on that netlist. ``make extract`` merges each device's fingers back into one device with its finger count (``layout/merge_fingers.py``). The chain was still about 5 times slower than on the schematic, with the same time points and Newton iterations, because ngspice's default sparse solver spent 23 of 34 s of a 2 ns run factoring the matrix that the extraction's coupling capacitors fill in. The chain decks select ngspice's KLU solver, which takes a 2 ns run at tt from 33.8 s to 7.7 s and gives the same figures to every printed digit (``chain`` at tt, extracted, 14.4857 dB, -51.4288 dBc and 25.6179 mW with either solver). KLU does not run ``.noise``, so ``cascade_noise``, ``lna_noise`` and ``lna_sp`` keep the default solver.

Magic also writes the body of each rsil segment as a net of its own with no DC path, tied to ground by 1e15 ohm (70 in the mixer, 98 in the LO buffer). The kit's rsil model already holds the body's capacitance. These nets hold whatever charge coupling leaves on them, so the operating-point check leaves them out. With them in, it read 58 mV of drift on one of them at tt.

Mixer floorplan
~~~~~~~~~~~~~~~

The mixer is drawn about the quad's vertical centre line, p side left and n side right, with its bottom edge at y = 0. ``layout/mixer.tcl`` places each device and draws every route as rectangles of its own. The quad's rows sit at y = 34.0 and 41.2 um with the collector buses between them, and the LO coupling capacitors sit above the quad. The fold capacitors sit 25 to 52 um either side of the centre line, each over its quad sink, which is drawn as two halves of 22 fingers whose drains reach the emitter bars and the capacitor's bottom plate directly. The gm pair's four rows of five lie under the quad with the degeneration beside its emitter spines, and the IF loads stand upright in the gaps between the quad and the fold capacitors. The tail quarters run along the bottom edge, the two base reference dividers form the left and right columns, and the PMOS mirror fills the top 48 um under the supply planes.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Position (um)
     - Metal
   * - rf_p, rf_n
     - bottom
     - x = -10, +10
     - Metal2
   * - fold_p, fold_n
     - left, right
     - y = 32
     - TopMetal1
   * - lo_p, lo_n
     - top
     - x = -10, +10
     - TopMetal2
   * - if_p, if_n
     - right
     - y = 52.5, 63.5
     - TopMetal2
   * - vb_gm, gnd
     - bottom
     - x = -90.5, -93
     - Metal2, Metal3
   * - vcc
     - top
     - x = 90
     - Metal1
   * - ib
     - right
     - y = 74.9
     - Metal2

Both IF nets leave the band between the quad rows at its right end and climb to TopMetal2 side by side, so their routes match in length although the ports share one edge. The LO feeds leave the whole top plate of their capacitor through TopVia2 and run 70 um straight up on 5 um of TopMetal2. The route read-back of the drawn GDS (``layout/routes.py``) gives every route inside its budget:

.. list-table::
   :header-rows: 1

   * - Route (p / n)
     - Layers
     - Length (um)
     - R at 27 C (ohm)
     - R hot (ohm)
     - L (pH)
     - Budget
   * - rf
     - Metal1 to Metal3
     - 6.9 / 13.6
     - 0.28 / 0.65
     - 0.36 / 0.83
     - 3.4 / 6.6
     - 1 ohm, 30 pH
   * - emit
     - Metal1, Metal2
     - 11.1 / 17.8
     - 0.47 / 0.69
     - 0.60 / 0.88
     - 4.8 / 9.3
     - 1 ohm, 30 pH
   * - fold_gm
     - Metal5, TopMetal1
     - 13.7 / 19.4
     - 0.51 / 0.53
     - 0.65 / 0.68
     - 4.2 / 8.6
     - 1 ohm, 30 pH
   * - fold_port
     - TopMetal1
     - 43.5
     - 0.17
     - 0.21
     - 26.6 / 26.8
     - 1 ohm, 30 pH
   * - quad
     - Metal2 to Metal4
     - 19.0 / 18.9
     - 0.51
     - 0.64
     - 9.2 / 8.9
     - 1 ohm, 30 pH
   * - sink
     - Metal2 to Metal4
     - 18.8 / 18.7
     - 0.63
     - 0.80
     - 9.0 / 8.8
     - 1 ohm, 30 pH
   * - base
     - Metal1 to Metal5
     - 8.1 / 7.7
     - 0.67 / 0.63
     - 0.86 / 0.81
     - 2.2 / 2.8
     - 2 ohm, 50 pH
   * - lo
     - TopMetal2
     - 70.0
     - 0.20
     - 0.26
     - 47.5
     - 2 ohm, 50 pH
   * - if
     - Metal1 to TopMetal2
     - 104.8 / 116.4
     - 2.17 / 2.02
     - 2.78 / 2.58
     -
     - 3 ohm
   * - load
     - Metal1 to Metal3
     - 14.0 / 20.7
     - 1.73 / 1.85
     - 2.20 / 2.35
     -
     - 3 ohm

The read-back counts only the metal that carries more than a tenth of the largest local current. A strap much wider than 5 um that ends at a point, such as a port label, therefore reads narrower than drawn (a 10 um fold port strap read 0.26 um and 36 pH), and so does a route that changes metal through a few TopVia2 cuts (an LO feed that stepped up from a TopMetal1 stub read 0.59 um and 56 pH). The fold ports are 5 um wide for that reason, and the LO feeds take TopVia2 over the whole capacitor plate.

Short routes still carry capacitance, because Magic's fringe term is about 30 to 40 aF per um of every metal edge whatever its width. The extracted capacitance of each signal net (C only, ``make extract``), against the first drawing (627 by 113 um, routes packed on Metal3 tracks):

.. list-table::
   :header-rows: 1

   * - Net
     - First drawing, p / n (fF)
     - Floorplan, p / n (fF)
   * - rf
     - 26.3 / 26.4
     - 37.8 / 34.9
   * - emit
     - 33.1 / 33.2
     - 32.9 / 32.5
   * - fold
     - 29.5 / 34.4
     - 46.8 / 44.2
   * - quad
     - 57.0 / 59.7
     - 63.4 / 65.6
   * - base
     - 22.6 / 22.8
     - 32.1 / 31.2
   * - lo
     - 3.7 / 3.8
     - 11.5 / 12.0
   * - if
     - 14.8 / 14.9
     - 30.3 / 28.7

On this extraction the chain at tt (``signoff sim signoff/furlrx.toml chain --corner tt --samples 0``) gives 11.23 dB of conversion gain, an image of -54.0 dBc and 25.75 mW, against 13.33 dB, -55.5 dBc and 25.76 mW on the first drawing. The LNA and balun were not retuned for the new gm-base capacitance. Scaling the extracted capacitance of single nets back to the first drawing's values shows where the gain went. On an earlier state of this drawing with the same IF and fold routes, that gave 1.15 dB back for the IF nets, 0.33 dB for the fold nets and 0.05 dB for the quad bases, LO and emitter nets together. Every IF net leaves a 4.7 um band between the quad rows and runs about 75 um to the right edge, and its bus and riser sit near the emitter bars and the other IF net, so about 30 fF a side remains.

LO buffer floorplan
~~~~~~~~~~~~~~~~~~~

The LO buffer is drawn to a floorplan of 216 by 55 um (11880 um\ :sup:`2`), where the first drawing took 140 by 117 um (16370 um\ :sup:`2`). Every route is drawn by its own lines of ``layout/lo_buffer.tcl``. The cell abuts the mixer's top edge, and its lo_p and lo_n outputs leave the bottom edge exactly 10 um either side of the switching pair's centre line, which lies at x = 108 um. In the sketch below, x and y are in um from the cell's lower-left corner.

::

   y 55 +------------------------------------------------------------------------------------------------+
        | xcib     rsil chain, 62 segments   xqbias | xrbase_p  xrbase_n | xmref   xcbias  xmpbias  xmpref |
        | x 1.5    x 24.5 to 74                     |  xcin_p    xcin_n  | xmturn  x 134   x 162    x 188  |
        |                                           |  y 27.6 to 43.8    |                                 |
   y 23 | peak_p  xrload_p, x 18 to 75    bands: lo_p near, lo_n far     xrload_n, x 141 to 198   peak_n |
   y 18 | xmtail_a, 70 fingers     | dummy A B B A A B B A dummy |     xmtail_b, 70 fingers            |
        | x 9.5 to 73              | dummy B A A B B A A B dummy |     x 143 to 206.5                  |
   y  3 |                          | bands: lo_n near, lo_p far  |                                     |
   y  0 +--------------------------+------- lo_p x 98, lo_n x 118 ----+----------------------------------+
                                  x 76.3                          x 139.7

The switching pair keeps its two common-centroid rows of eight cells a side with a dummy at each end, the upper row at y = 16.97 um as drawn and the lower row at y = 9.5 um upside down, so that both rows turn their bases into the gap between them and their collectors outward. Each net runs on a band 1 um tall (collectors, Metal3) or 1.2 um tall (bases, Metal2), at least 1 um from every other signal net. The tail xmtail is drawn as two generated halves of 70 fingers beside the pair, so the emit bands reach its drains over the dummy columns, and the extraction merges all 140 fingers into the schematic's one device. The loads lie along the upper bands with their lo ends 32.9 um from the centre line, and the input caps sit above the pair. Each base band rises to its cap on a Metal5 strap 4.3 to 7 um off the centre line, between two columns, so that it crosses no collector pad. Each output collects its band above and below the pair on a landing of Metal3 to TopMetal1, 8.5 to 14.5 um off the centre line, and runs down to the bottom edge on TopMetal1.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Position (um)
     - Layer
   * - lo_p, lo_n
     - bottom
     - x = 98 and 118
     - TopMetal1, 6 um wide
   * - lo_p_in, lo_n_in
     - top
     - x = 99 and 117
     - TopMetal1, 6 um wide
   * - peak_p, peak_n
     - left, right
     - y = 20.8
     - Metal3, 2.5 um wide
   * - vcc
     - right
     - y = 47.6
     - Metal3
   * - gnd
     - right
     - y = 17.5
     - Metal2
   * - ib
     - left
     - y = 10.0
     - Metal2

``layout/routes.py`` reads the routes back from the drawn GDS. Its figures, with R judged at 105 C against the 2 ohm and 50 pH budget of a 16 GHz LO route, are:

.. list-table::
   :header-rows: 1

   * - Route
     - R at 27 C (ohm)
     - R at 105 C (ohm)
     - L (pH)
     - Length (um)
   * - out_p / out_n
     - 0.700 / 0.693
     - 0.892 / 0.883
     - 6.8 / 2.5
     - 14.5 / 8.4
   * - load_p / load_n
     - 1.313 / 1.261
     - 1.672 / 1.605
     - 10.5 / 6.6
     - 17.8 / 14.6
   * - peak_p / peak_n
     - 0.930 / 0.930
     - 1.184 / 1.184
     - 11.0 / 11.0
     - 18.3 / 18.3
   * - in_p / in_n
     - 0.044 / 0.044
     - 0.057 / 0.057
     - 4.1 / 4.1
     - 11.8 / 11.8
   * - base_p / base_n
     - 1.111 / 1.189
     - 1.414 / 1.513
     - 6.2 / 8.5
     - 14.1 / 17.2
   * - emit
     - 0.472
     - 0.601
     - 5.3
     - 14.2

The p and n routes differ where the common-centroid pattern puts each net's cells at different places. Under the output at x = 98 the upper cell is lo_p and the lower one lo_n, and the same holds at x = 118, so out_n reaches the bottom edge from a lower cell and out_p from an upper one.

The short routes carry more capacitance than the first drawing's 0.5 um tracks, and the outputs now run 20 um to the mixer's edge, where the first drawing stopped in the middle of the cell. The extracted capacitance (C only, ``make extract``):

.. list-table::
   :header-rows: 1

   * - Net or pair
     - Before, p / n (fF)
     - After, p / n (fF)
   * - lo
     - 14.20 / 14.74
     - 30.92 / 30.68
   * - base
     - 21.79 / 21.42
     - 24.55 / 24.89
   * - lo_p to base_p, lo_n to base_n
     - 0.57 / 0.70
     - 1.54 / 1.66
   * - lo_n to base_p, lo_p to base_n
     - 0.33 / 0.40
     - 0.80 / 0.67
   * - lo to emit
     - 1.91 / 1.91
     - 5.38 / 5.10
   * - lo_p to lo_n
     - 3.09
     - 5.48
   * - emit
     - 253.6
     - 294.5

The image without mismatch depends strongly on the balance between the two sides. On this layout at tt, with the first drawn mixer, 1 fF added from lo_p to ground moves the image from -55.1 to -53.5 dBc, 1 fF from base_p to ground to -54.6 dBc, 1 fF from lo_n to base_p to -65.9 dBc and 1 fF from lo_p to base_p to -62.5 dBc. The conversion gain moves by at most 0.01 dB. The layout therefore keeps every p and n coupling within 0.3 fF of its partner, and a redrawn mixer should be checked the same way. With ``signoff sim signoff/furlrx.toml chain --corner tt --samples 0`` the chain gives 13.323 dB of conversion gain, an image of -56.34 dBc and 25.752 mW, where the first drawing gave 13.33 dB, -55.5 dBc and 25.76 mW. The cell alone draws 5.19 mW in ``signoff run signoff/furlrx_lo_buffer.toml``.

Routes between the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~

The receiver core is planned as one column, with the RF path entering at the bottom and the LO at the top. The distances below set the route estimates in cells/routes.sp, which ``layout/offcore.py`` generates from its table (``make cells/routes.sp``). Each estimate is the route's series resistance from the kit's sheet resistance at 27 C, with the metal's temperature coefficient, and its inductance as Grover's straight bar.

::

                          LO balun
                             | 30 um TM2, 5 um (lo_in)
    peak coil p -- 30 um --[ LO buffer 216 x 55 ]-- 30 um -- peak coil n
                             | abutted: lo_p, lo_n at -10 / +10 um of both
                             | centre lines, TM1 (LO buffer) onto TM2 (mixer)
    fold coil p -- 30 um --[ mixer 190 x 131 ]-- 30 um -- fold coil n
                             |          '-- if_p, if_n, right edge -- 60 um TM1, 3 um
                             |                 -- IF buffer -- 80 um TM2, 10 um -- output pads
                             | rf_p, rf_n at -10 / +10 um, 30 um TM2, 5 um
                          RF balun
                             | 40 um TM2, 10 um (lna_out)
                            LNA  (supply feed: 100 um TM2, 20 um, to the bypass beside Q2)

.. list-table::
   :header-rows: 1

   * - Route
     - Length and metal
     - R at 27 C (ohm)
     - L (pH)
   * - LNA output to the balun primary
     - 40 um of 10 um TopMetal2
     - 0.044
     - 19.1
   * - balun secondary to a gm base port
     - 30 um of 5 um TopMetal2
     - 0.066
     - 15.4
   * - fold port to its coil
     - 30 um of 5 um TopMetal2
     - 0.066
     - 15.4
   * - LO balun to an LO buffer input, LO buffer load to its peaking coil
     - 30 um of 5 um TopMetal2
     - 0.066
     - 15.4
   * - LO buffer output to the mixer's LO port
     - 2 um of 4 um TopMetal1
     - 0.009
     - 0.3
   * - mixer IF port to a follower base
     - 60 um of 3 um TopMetal1
     - 0.360
     - 44.4
   * - follower emitter to its pad
     - 80 um of 10 um TopMetal2
     - 0.088
     - 48.7
   * - supply rail to the LNA's local bypass
     - 100 um of 20 um TopMetal2
     - 0.055
     - 54.3
   * - Q2's base to Lb, and the base bypass back to the local bypass
     - 20 um of 4 um TopMetal1 and 20 um of 6 um TopMetal2
     - 0.090 and 0.037
     - 9.9 and 8.4

Q2's base loop, out to Lb and back through its bypass, is 18.3 pH of drawn route against its 30 pH budget, and the coil is 72 pH so that the loop stays at 90 pH in all. The LNA's tank, bias feed and base bypass now return to a local supply node with the 2.4 pF bypass beside Q2, fed from the supply through the 54 pH feed, so the LNA benches no longer see an ideal supply at Q2's base. On that LNA at tt (``lna_sp``, ``lna_kick``), K is 3.9 at its lowest, the real part into Q2's emitter 4.3 ohm at its lowest and the kick's ring-down ratio 0.0015.

The mixer's LO ports are on TopMetal2 and the LO buffer's outputs on TopMetal1, so the abutment needs a TopVia2 field on each output, about 0.04 ohm with 30 cuts, which the estimate leaves out.

Routes in the simulated netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/routes.py`` reads each drawn cell's GDS with KLayout, flattens it and traces each signal net from its top-cell label through every via. It cuts each metal of the net into 0.1 um pixels, joins neighbours by the metal's sheet resistance and the metals by each via cut's resistance, ties the pixels of each end's device terminals (the npn13G2 pin bars, a cap_cmim plate, an rsil end, a MOS's drain Metal1) or port label into one node, and solves for the resistance between the two ends. The length is the shortest path through the metal, and the inductance is Grover's straight bar over that length with the width of the metal that carries the current. The width counts only pixels that carry more than a tenth of the largest local current, so a wide strap that ends at a point reads narrower than drawn and its inductance reads high. All device terminals of a group are tied together, so a route to many devices reads the path to the nearest ones. The script's pytest cases check a bar of known squares, a via count, the temperature coefficient and a broken route.

``layout/insert_routes.py`` then moves each route's device terminals in the merged extraction onto a node of their own, behind a resistor of the route's value with the metal's temperature coefficient (``tc1``, from 3400 ppm/K for Metal1 to 3800 ppm/K for TopMetal2, power-weighted over the route). The number of terminals it moves must match the devices found in the drawing. The bench ``chain_inductance`` puts each route's inductance behind its resistor in its own copy of the cells and runs the chain, because the sign-off refuses an inductor inside a drawn cell.

Route read-back of the drawn cells (``python3 layout/routes.py build/layout/CELL.gds CELL``), resistance at 27 C and at 105 C:

.. list-table::
   :header-rows: 1

   * - Route
     - Class
     - R 27 C / 105 C (ohm)
     - L (pH)
     - Length (um)
   * - mixer rf_p
     - 24 GHz current
     - 0.284 / 0.361
     - 3.4
     - 6.9
   * - mixer emit_p
     - 24 GHz current
     - 0.471 / 0.599
     - 4.8
     - 11.1
   * - mixer fold_port_p
     - 24 GHz current
     - 0.165 / 0.213
     - 26.6
     - 43.5
   * - mixer fold_gm_p
     - 24 GHz current
     - 0.506 / 0.646
     - 4.2
     - 13.7
   * - mixer quad_p
     - 24 GHz current
     - 0.505 / 0.643
     - 9.2
     - 19.0
   * - mixer sink_p
     - 24 GHz current
     - 0.626 / 0.797
     - 9.0
     - 18.8
   * - mixer lo_p
     - 16 GHz LO
     - 0.197 / 0.255
     - 47.5
     - 70.0
   * - mixer base_p
     - 16 GHz LO
     - 0.674 / 0.858
     - 2.2
     - 8.1
   * - mixer if_p
     - 8 GHz IF
     - 2.173 / 2.777
     - 89.3
     - 104.8
   * - mixer load_p
     - 8 GHz IF
     - 1.733 / 2.204
     - 8.5
     - 14.0
   * - mixer rf_n
     - 24 GHz current
     - 0.652 / 0.829
     - 6.6
     - 13.6
   * - mixer emit_n
     - 24 GHz current
     - 0.689 / 0.877
     - 9.3
     - 17.8
   * - mixer fold_port_n
     - 24 GHz current
     - 0.166 / 0.214
     - 26.8
     - 43.5
   * - mixer fold_gm_n
     - 24 GHz current
     - 0.531 / 0.678
     - 8.6
     - 19.4
   * - mixer quad_n
     - 24 GHz current
     - 0.505 / 0.643
     - 8.9
     - 18.9
   * - mixer sink_n
     - 24 GHz current
     - 0.626 / 0.796
     - 8.8
     - 18.7
   * - mixer lo_n
     - 16 GHz LO
     - 0.197 / 0.255
     - 47.5
     - 70.0
   * - mixer base_n
     - 16 GHz LO
     - 0.633 / 0.806
     - 2.8
     - 7.7
   * - mixer if_n
     - 8 GHz IF
     - 2.016 / 2.580
     - 100.8
     - 116.4
   * - mixer load_n
     - 8 GHz IF
     - 1.847 / 2.347
     - 12.6
     - 20.7
   * - LO buffer out_p
     - 16 GHz LO
     - 0.700 / 0.892
     - 6.8
     - 14.5
   * - LO buffer load_p
     - 16 GHz LO
     - 1.313 / 1.672
     - 10.5
     - 17.8
   * - LO buffer peak_p
     - 16 GHz LO
     - 0.930 / 1.184
     - 11.0
     - 18.3
   * - LO buffer in_p
     - 16 GHz LO
     - 0.044 / 0.057
     - 4.1
     - 11.8
   * - LO buffer base_p
     - 16 GHz LO
     - 1.111 / 1.414
     - 6.2
     - 14.1
   * - LO buffer out_n
     - 16 GHz LO
     - 0.693 / 0.883
     - 2.5
     - 8.4
   * - LO buffer load_n
     - 16 GHz LO
     - 1.261 / 1.605
     - 6.6
     - 14.6
   * - LO buffer peak_n
     - 16 GHz LO
     - 0.930 / 1.184
     - 11.0
     - 18.3
   * - LO buffer in_n
     - 16 GHz LO
     - 0.044 / 0.057
     - 4.1
     - 11.8
   * - LO buffer base_n
     - 16 GHz LO
     - 1.189 / 1.513
     - 8.5
     - 17.2
   * - LO buffer emit
     - 16 GHz LO
     - 0.472 / 0.601
     - 5.3
     - 14.2

Every route is within its budget. The largest are rf_n and emit_n at 0.83 and 0.88 ohm hot (24 GHz, against 1 ohm), the mixer's LO feeds at 47.5 pH (against 50 pH), and if_p at 2.78 ohm hot (against 3 ohm).

Image rejection under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 2LO - RF image under mismatch is set by the LO buffer's switching pair. An offset between the pair's sides puts a differential second harmonic (32 GHz) on the LO at the quad bases, and the quad mixes that harmonic with RF onto the 8 GHz IF. On the schematic at tt, a 2.48 mV offset on one side of the pair gives a second harmonic of -44.6 dBc at the quad bases and an image of -44.8 dBc, so the image follows the harmonic dB for dB. With two unit cells a side, each cell ran near its peak-fT density, where area mismatch moves the edges more than its Vbe offset alone would. In the schematic's second sample the LO buffer's output sat 22.8 mV off balance and the image read -29.0 dBc.

The source was found by giving chosen devices their nominal values in that sample (schematic). Each such device kept a grounded twin that takes its random draw, because ``mm_ok=0`` alone shifts every later device's draw.

.. list-table::
   :header-rows: 1

   * - Devices made nominal
     - Image (dBc)
   * - none
     - -29.0
   * - every mixer and LO buffer device
     - -110.1
   * - the LO buffer pair
     - -40.5
   * - the quad
     - -31.8

.. list-table::
   :header-rows: 1

   * - Attempt
     - LO buffer pair
     - Worst of 8 samples, schematic (dBc)
     - Worst of 8 samples, extraction (dBc)
   * - before
     - two cells a side
     - -29.0
     - -35.3
   * - 1
     - four cells a side, dummy ABBAABBA dummy
     - -34.7
     - -36.7
   * - 2
     - eight cells a side, two common-centroid rows
     - -38.7
     - -37.3

Each design draws its own samples, because the device count changes the draws. After the second attempt the quad sets the worst extracted sample, which reads -58.5 dBc with the quad nominal and -38.2 dBc with the LO pair nominal. A static 2.6 mV offset on one quad device gives only -52.9 dBc (schematic), so the quad's area mismatch acts mostly through its switching dynamics. Four cells a quad device gave -43.1 dBc on the schematic at 12.9 dB of gain and was not adopted, because the drawn quad and its centroid check hold two cells a device. A 72 fF capacitor across the LO buffer inputs, which resonates the LO balun, raised the pair's input swing from 244 to 336 mV but gained only 1.6 dB of image at a fixed offset, and was not adopted either.

Eight samples at tt show no yield, so the row image_rejection_mismatch judges the mean plus 3 sigma of 30 samples at tt, ff_cold (where the image without mismatch is worst) and ss_cold (where the LO swing is smallest). A whole chain run costs about 1.8 CPU minutes, and 90 of them would have doubled the sign-off's rows, so the samples run on ``chain_image``. It is the chain's own circuit and fixture, which draws the same mismatch as ``chain`` for the same seed, but it runs two 2 ns records instead of two 10 ns ones, and starts each from a cold start at 10 ns steps. The image is the ratio of two products at the same IF, and the IF buffer's slow recovery after the LO starts scales both alike, so the ratio settles within about 2 ns while the gain drifts for over 10 ns. The image of sample 8 at tt, read over windows that end at 1.5 to 10 ns in one 10 ns record, moves by 0.07 dB between 2 and 10 ns, while the gain moves by 0.2 dB. The table compares the two benches on the same samples at tt (``signoff sim signoff/furlrx.toml chain chain_image --corner tt --samples 4`` and sample 8 of the 10 ns record).

.. list-table::
   :header-rows: 1

   * - Sample at tt
     - ``chain``, 10 ns (dBc)
     - ``chain_image``, 2 ns (dBc)
     - Difference (dB)
   * - none
     - -55.52
     - -55.64
     - -0.12
   * - 1
     - -46.99
     - -46.79
     - 0.20
   * - 2
     - -39.13
     - -39.43
     - -0.30
   * - 3
     - -53.81
     - -53.99
     - -0.19
   * - 4
     - -47.43
     - -46.97
     - 0.46
   * - 8
     - -37.36
     - -37.38
     - -0.02

The short bench reads within 0.5 dB of the chain on these samples, against a spread of 4 to 7.5 dB over the samples. It takes 0.45 CPU minutes a sample.

The run of commit 8815d74 gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (dBc)
     - Sigma (dB)
     - Mean plus 3 sigma (dBc)
     - Worst sample (dBc)
     - Best sample (dBc)
     - Mean plus 3 sigma of the amplitude (dBc)
   * - tt
     - -46.9
     - 7.5
     - -24.4
     - -36.9
     - -63.7
     - -35.0
   * - ff_cold
     - -45.4
     - 4.3
     - -32.5
     - -37.5
     - -52.7
     - -36.5
   * - ss_cold
     - -46.3
     - 6.1
     - -28.0
     - -37.1
     - -57.9
     - -35.2

The row is missed at tt and ss_cold and stands in signoff/pending. No sample is worse than -36.9 dBc. Taken in dB, the spread is set by the best samples, whose image falls into deep nulls (three samples at tt read -62 to -64 dBc), so it widens the bound on the worst side. Mean plus 3 sigma of the image amplitude, the last column, reads -35.0 dBc at worst. That column is computed here from the printed samples, and no row judges it.

RF tuning on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gm bases carried about 26 fF a side of wiring inside the first drawn mixer, against the 8 fF a side that the schematic's wire estimate held. An AC sweep from the source to the gm bases at tt (RF and LO sources off) peaks near 27 GHz on the schematic and at 24.0 GHz on the extraction, where it is 16.0 dB (from the source EMF), flat within 0.4 dB over 23.5 to 24.5 GHz. The extraction therefore centres the double-tuned LNA and RF balun on the band, and the balun needs no change. The higher gain left the chain with 0.96 dB of compression at -25 dBm at ss_cold (``chain_p1db``, extracted, 93 ohm tank load), 0.04 dB inside its limit. The LNA's tank load went from 93 to 78 ohm, which lowers the gain into the gm bases by 1.2 dB and gives 0.75 dB at ss_cold and 0.67 dB at tt, with 9.0 dB of conversion gain left at ss_hot. The floorplan drawing carries 38 and 35 fF on the gm bases, and the tuning has not been repeated for it.

The redrawn mixer carries more wiring capacitance than the first one, not less: 35 to 38 fF on each gm base, 44 to 47 fF on each fold node and 29 to 30 fF on each IF net (C only, ``make extract``), against 26, 29 to 34 and 15 fF. Its routes are short and wide, but Magic's fringe term grows with every metal edge. With the routes between the blocks, Q2's drawn base loop and the new mixer, the chain at tt fell from 13.33 dB to 10.82 dB with the first tuning, and ss_hot to 5.61 dB, under the 6 dB limit. The route resistance alone cost 0.12 dB at tt (10.94 dB with the mixer's extraction before the routes went in), so the loss was the tuning. ``lna_sp`` put the LNA and balun's peak at 23.1 GHz.

The fold coils and the balun's secondary halves were swept with the chain (``signoff sim signoff/furlrx.toml chain --at lfold=...,lsec=...`` on a copy of the top netlist with the two values as parameters):

.. list-table::
   :header-rows: 1

   * - Fold coil (pH)
     - Balun secondary half (pH)
     - tt (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - 300
     - 300
     - 10.82
     - 5.61
     -
   * - 240
     - 300
     - 11.84
     -
     -
   * - 200
     - 300
     - 12.56
     -
     -
   * - 160
     - 300
     - 13.14
     - 7.86
     -
   * - 140
     - 300
     - 13.08
     - 7.71
     - 14.61
   * - 120
     - 300
     - 12.41
     - 6.94
     - 14.07
   * - 160
     - 330
     - 12.19
     - 6.21
     -
   * - 160
     - 260
     - 12.79
     - 8.40
     - 13.75
   * - 160
     - 245
     - 12.54
     - 8.66
     - 13.32
   * - 160
     - 230
     - 12.13
     - 8.74
     - 12.81

The first five rows ran on an earlier state of the redrawn mixer; the rest on the committed one. The fold coil is now 160 pH, since the fold route adds 42 pH in series (27 pH drawn, 15 pH to the coil) and the fold node's capacitance grew, and the balun's secondary halves are 260 pH, which puts the LNA and balun's peak at 23.6 GHz at tt, 0.06 dB over its value at 24 GHz. 245 pH and 230 pH gain a little more at ss_hot but lose 0.3 to 0.7 dB at tt and 0.4 to 0.9 dB at ff_cold. With the route inductance inside the drawn cells as well (``chain_inductance``), the chain reads 12.75 dB at tt against 12.79 dB with the resistance alone.

Complex-baseband model
----------------------

The model is a chain of three blocks. Each block maps the complex amplitude x at its input node to y = g (x + c|x|^2 x)(1 + s dv), where g is the complex small-signal gain, c is 3/4 a3/a1 and s is the relative complex gain change per volt of supply. Each block also has an input-referred noise density e^2. The mixer adds its 2LO - RF product as G2 conj(x) beside G1. Baseband is referred to 24.0 GHz, where RF - LO and 2LO - RF coincide.

* The chain's supply slope is the sum of the block slopes, phase included, so a phase-only change makes a sideband too.
* The chain's c is c_LNA + c_mix |g_LNA|^2 + c_IF |g_LNA g_mix|^2, and 1/|c| is the squared EMF amplitude per tone at the intercept.
* The noise factor is Friis over the voltage gains, F = F_LNA + (F_mix - 1)/|g_LNA|^2 + (F_IF - 1)/|g_LNA g_mix|^2, with each F = 1 + e^2/(4 k T0 50 ohm) at the block's input node.

The mixer is measured with its LO buffer on the same supply, so its G1, G2 and slope include the LO drive. The LO buffer's own gain (LO amplitude at the quad bases over the LO source EMF) and slope are recorded but not applied again.

.. list-table::
   :header-rows: 1

   * - Block
     - Gain and slope
     - Third-order term
     - Noise
   * - LNA, antenna EMF to gm bases
     - .ac at 24 GHz with the balun and mixer as load, at vdd and 50 mV lower
     - 5 ns transients at -40 and -25 dBm, LO off
     - .noise at 24 GHz
   * - Mixer, gm bases to IF nodes
     - one transient turned 90 degrees in RF phase halfway, G1 and G2 solved from the two drives, slope from a record 50 mV low
     - a 5 ns record at the drive that -25 dBm gives
     - .noise at 8 GHz with the quad held switched, an estimate
   * - IF buffer, IF nodes to 100 ohm
     - .ac at 8 GHz with a current injected at the IF nodes, two supplies
     - from the same mixer records
     - its devices in the same noise run

The two-tone record uses tones at 24.0 and 24.25 GHz over -60 to -20 dBm, fits the five lowest levels and refuses an IM3 slope more than 0.2 from 3 dB/dB. It reads the upper IM3 product, because the lower one coincides with the upper tone's image. The chirp record sweeps 24.0 to 24.25 GHz in 50 us with one target at a 5 MHz beat and 20 mV of 1 MHz supply ripple, and reads the larger ripple sideband against the beat tone. It agrees with the closed form |s| a/2 within 0.02 dB at every corner that ran.

The table gives the model against the transistor chain at each corner, from the ``model`` bench of the sign-off run of commit 8a5a9c0 (mixer and LO buffer extracted, the other blocks schematics).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain (dB)
     - Chain gain (dB)
     - Difference (dB)
     - IIP3 (dBm)
     - Ghost sideband (dBc)
   * - tt
     - 13.58
     - 13.33
     - 0.25
     - -15.02
     - -67.5
   * - ss_cold
     - 10.63
     - 10.31
     - 0.32
     - -15.39
     - -55.7
   * - ss_hot
     - 9.31
     - 8.95
     - 0.36
     - -12.47
     - -61.8
   * - ff_cold
     - 14.08
     - 14.03
     - 0.05
     - -15.18
     - -72.0
   * - ff_hot
     - 15.62
     - 15.50
     - 0.12
     - -13.86
     - -62.7

The model reads 0.05 to 0.36 dB above the chain, and about half of that is the LNA alone, whose gain in the -40 dBm transient reads 0.15 to 0.38 dB under its .ac gain. The model's ghost sideband lies 0.07 dB from ``chain_supply.ghost_dbc`` at tt (-67.49 against -67.42 dBc) and at ss_hot (-61.83 against -61.76 dBc), and it is met with 2.7 dB to spare at ss_cold, the worst corner for both.

The model's compression and IIP3 were compared with short transistor runs at tt. At -25 dBm the model compresses by 0.705 dB against the transistors' 0.678 dB (``chain_p1db``), 0.03 dB apart. The transistor two-tone bench (``chain_two_tone``, tones at 24.0 and 24.25 GHz at -40 and -35 dBm a tone, the upper IM3 product at 8.5 GHz, run under ``work/tt2`` with the deck and script as committed in b9138ab) reads -14.40 and -14.50 dBm of IIP3 with an IM3 slope of 3.01 dB/dB, so the model's -15.02 dBm lies 0.5 to 0.6 dB under the transistors. The model adds third-order terms that were measured block by block with single tones, and the IF buffer's term comes from the mixer's records. That splitting is a likely source of the difference, which was not traced further.

Until the operating points were seeded (see the operating points of the small-signal benches), the model's LNA and IF buffer deck found no point at ff_cold, and a cold-start transient alone read the LNA's .ac gain 1.4 dB low at tt and gave a spurious -48.6 dBc ghost at ff_cold. The planted fault ``if_buffer_sink_feed_from_vcc`` feeds the IF buffer's sinks from vcc instead of the bias. In the sign-off run of commit 8a5a9c0 it read a model ghost of -56.5 to -47.1 dBc over the corners, outside the -53 dBc of the row model_ghost_sideband at four of the five (-47.1 dBc at ss_hot), so the fault is caught. The row now reads the ghost from ``model_blocks``, the same bench without the transistor chain, because a planted fault reruns its row's bench at every corner. ``model`` still runs the chain beside the blocks for model_agreement. In the run of commit 8815d74 the fault read the same -56.5 to -47.1 dBc.

Noise and linearity budget
--------------------------

``make budget`` reads the model bench's block figures (build/blocks.json, left by ``make model``) and cascades them in Tcl. At tt (``make model CORNER=tt``, mixer and LO buffer extracted) it prints:

.. list-table::
   :header-rows: 1

   * - Block
     - Gain (dB)
     - NF (dB)
     - IIP3 at the antenna port (dBm)
   * - LNA, antenna EMF to gm bases
     - 14.74
     - 3.19
     - -8.93
   * - Mixer, gm bases to IF nodes
     - -1.35
     - 20.54
     - -12.80
   * - IF buffer, IF nodes to 100 ohm
     - -2.79
     - 6.83
     - -7.69

The cascaded noise figure is 7.80 dB, inside the stretch row's 8 dB at tt, and the cascaded IIP3 is -15.15 dBm with the blocks' third-order terms taken in phase (the model's own, with their phases, gives -15.02 dBm). The mixer holds the noise figure where it is. Its 20.5 dB, referred to a 50 ohm source at the gm bases, is mostly the on quad device's own noise, which reaches the IF through the fold network near its series resonance at 8 GHz, and the LNA's 14.7 dB of voltage gain leaves it 3.8 of the cascade's noise factor of 6.0. The mixer's noise is a frozen-quad estimate, so the cascade is one too. The LNA's IIP3 and the mixer's share the linearity about equally. The other corners were not run through ``make budget``, and at ss_hot the ``cascade_noise`` estimate reads 10.7 dB.

Power by block
--------------

The chain draws 25.76 mW at tt against the 35 mW of the power row. The plan shared half of that limit, 17.25 mW, among the blocks, and three blocks run over their shares. The ``power_blocks`` bench (``sweeps/furlrx_datasheet.toml``, each block on a supply source of its own with the RF and LO applied, run by ``make datasheet`` at tt at commit 9dd15e6) gives:

.. list-table::
   :header-rows: 1

   * - Block
     - Power (mW)
     - Plan (mW)
   * - LNA
     - 6.18
     - 6
   * - Mixer
     - 6.51
     - 3.75
   * - LO buffer
     - 5.03
     - 3.75
   * - IF buffer
     - 7.36
     - 3
   * - Bias
     - 0.68
     - 0.75

The IF buffer's followers and sinks take the largest overrun. Their current was set for gain into 100 ohm at 8 GHz (see the IF buffer's design failures), and the shares are the plan's, not rows of the specification.

Run time
--------

The first chain deck (four transients of 2.5 ns at a 0.5 ps maximum step) took 28 s on one thread at tt, about 7 s a transient, and the whole ``signoff run`` took 2 to 3.5 minutes on 8 cores. With the 10 ns window a chain transient takes about 30 s at tt on the schematic on an idle machine, and 2 to 2.5 minutes with every core loaded. The fast cold corner is several times slower (a 40 ns record took 18 minutes at ff_cold against 3.5 minutes at tt), so the chain benches carry a 60 minute limit a deck. A whole ``signoff run`` counts about 100 chain transients of 10 ns and 25 start-up decks. Its time on 8 cores was not measured to the end in this state: a run started on a clean clone had finished every chain deck but those at ff_cold after about 30 minutes, and the ff_cold decks were the last to run.

With the extracted core, KLU and the compression levels in a deck of their own (``chain_p1db``), the whole ``signoff run signoff/furlrx.toml -j 5`` of commit c3e4b98 took 31 minutes while other simulations shared the machine, with the ff_cold noise run of ``cascade_noise`` stopped after about 20 minutes. Each cold-start operating point at 0.2 ns steps costs about 24 s. ``cascade_noise`` is the slowest bench, because ``.noise`` rules out KLU, so its two 10 ns chain transients use the default solver on the extracted netlist.

With the model bench, the seeded small-signal benches and the model's planted fault, the whole ``signoff run signoff/furlrx.toml -j 5`` of commit 8a5a9c0 took 56 minutes (199 CPU minutes), while the crossings (two jobs) and the datasheet's benches shared the machine for its first half. Its rows took 38 minutes and its two planted faults 18 minutes, most of that the model bench rerun at every corner under the IF buffer fault. One model bench takes about 5 minutes on one thread at tt. The whole ``.ci/run`` on a clean clone of commit cdf5ad3 with an empty HOME took 46 minutes on 8 cores (217 CPU minutes), with a second clone running ``make model``, ``make budget`` and ``make datasheet`` beside it for 31 minutes. That is over the 30 minutes that CI aims at. Since commit 07c0328, whose ``.ci/run`` took 25 minutes, the model bench has joined the sign-off at five corners, with a planted fault that reruns it at every corner, and the cascaded noise bench and lna_sp each run a cold-start transient before their own deck.

Bringing CI under 30 minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone ``.ci/run`` took 46 to 49 minutes on 8 cores, against the 30 minutes that CI aims at. ``make check`` runs pytest (about 15 s), ``make extract`` (about 13 s) and then the sign-off. In the chain's configuration signoff runs the bench of every row at each of the row's corners and samples, one core a run, in the order of the rows, and only then the planted faults. Each fault reruns its row's bench at every corner on half of the run's jobs.

The CPU time of every simulation was taken from ``/proc`` while it ran, and summed per run folder. Other work shared the machine, so the figures are a little high. The table gives CPU minutes per run at tt and ff_cold before the changes (commit 53de251) and in the sign-off run of commit 8815d74.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - Before, tt
     - Before, ff_cold
     - After, tt
     - After, ff_cold
   * - ``chain``
     - 13
     - 2.5
     - 2.5
     - 2.05
     - 1.84
   * - ``chain_p1db``
     - 5
     - 5.00
     -
     - 3.71
     - 3.80
   * - ``chain_supply``
     - 5
     - 4.93
     -
     - 3.44
     - 3.90
   * - ``cascade_noise``
     - 5
     - 3.19
     - 6.40
     - 2.66
     - 2.10
   * - ``model``
     - 5, and 5 for its fault before
     - 5.03
     - 4.70
     - 5.01
     - 4.58
   * - ``model_blocks``
     - 5, and 5 for its fault
     -
     -
     - 3.15
     - 3.68
   * - ``lna_kick``
     - 5
     - 0.41
     -
     - 0.35
     - 3.94
   * - ``chain_image``
     - 90
     -
     -
     - 0.45
     - 0.45
   * - ``startup``
     - 10, and 5 for its fault
     - 0.39
     - 0.39
     - 0.51
     - 0.46

The changes below make up the difference, with what the fast cold corner turned out to be.

* The cold start. Each chain transient starts from ngspice's ``optran``, a 4 us transient from zero, which took 31 to 34 s of CPU time at 0.2 ns steps, over a third of a chain run. The start settles whatever its step. The node voltages that ``wrnodev`` writes after it are the same to every digit at 0.2 and 1 ns steps (tt, ff_cold, and ss_hot 50 mV low), at 1 and 10 ns at all five corners at their own supply and 50 mV below it (but for the case below), and at 1, 2, 5 and 10 ns in one mismatch sample at tt, ss_cold and ff_cold. The 10 ns start also ran cleanly in ten mismatch samples at each of those three corners. A start takes 8 to 13 s at 1 ns (26 s once at ff_hot) and about 5.5 s at 10 ns. At ss_hot 50 mV low the 10 ns start ended with NaN in every node and no error message, so the plain decks (``chain``, ``chain_p1db``, ``chain_supply`` and the decks outside the sign-off) take 1 ns, which passed everywhere. ``measure/deckrun.py`` runs ``chain_image`` and the cascaded noise bench's transients at 10 ns and again at 1 ns when a record is not finite, and ``measure/nodeset.py`` starts at 1 ns and falls back to 0.2 ns. This saved 1.3 to 1.5 CPU minutes on each compression and supply run and about 0.5 on each chain run.
* The fast cold corner. A chain deck is not slower at ff_cold than at tt. Its cold start at 0.2 ns steps took 38 to 42 s at both corners with either solver, and its first 2 ns of transient 8 to 10 s, and a whole ``chain`` run took 2.5 CPU minutes at each. The slow case was ``cascade_noise``, whose 10 ns transients ran on the default solver after ``.noise``. They took the same number of steps and Newton iterations at both corners (20,033 steps and 61,435 iterations at tt, 20,779 and 63,587 at ff_cold), but the LU factorisation took 101.6 s at ff_cold against 13.0 s at tt. Neither the time step, the tolerances nor the cold start was the cause.
* ``cascade_noise``'s transients now run in a deck of their own with KLU (``benches/cascade_conversion.sp``). KLU stops with "out of memory" when it starts from the noise deck's ``.nodeset`` cards, or from ``.ic`` cards, so each transient starts from its own cold start. The bench takes 2.1 to 2.9 CPU minutes at every corner, against 3.2 at tt and 6.4 at ff_cold.
* The model's planted fault. The row model_ghost_sideband reads ``model_blocks``, the block decks and the model without the transistor chain, so the fault reruns no chain. ``model`` keeps the chain for model_agreement. The split adds about 20 CPU minutes of block decks to the rows, and saves the chain (about 1.8 minutes) in each of the five fault runs, so it pays off in the faults' time, not in CPU time.
* The drawn cells' configurations run on one core each beside the chain's. Run side by side that way, they took 66 s (LO buffer) and 87 s (mixer), 2.3 CPU minutes together.
* The jobs. signoff gives each of the two planted faults half of the run's jobs. With 8 jobs the model fault's five corners run in two rounds, and the second round holds a single run of 3 to 5 minutes while the other cores idle. ``make check`` gives the chain's run 10 jobs, so the five corners run at once.

``lna_kick`` now runs through ``measure/deckrun.py``, which adds a write for its Vce, and spends 3.5 minutes at ff_cold in gmin stepping for its operating point. On Newton's point seeded by a cold start it took 0.4 minutes, with its cascode node at rest at the same 0.5229303 V, but lna_ring_down moved at four corners (from 7.2e-5 to 5.7e-5 at ss_cold and from 0.00201 to 0.00214 at ff_cold), because the late ringing that it reads is under 1 uV. The deck's own operating point was kept, so that the figure stays as it was. Every figure that the sign-off run of commit 8a5a9c0 gave is the same in the run of commit 8815d74 to every printed digit (130 figures).

The run of commit 8815d74 (``signoff run signoff/furlrx.toml -j 3``, other work sharing the machine) took 81 minutes: 62 minutes of rows (179 CPU minutes) and 19 minutes of faults (21 CPU minutes, one core each). The 90 image runs are 40 of those CPU minutes. A list schedule of the measured runs, in the order of the rows, on 3 jobs gives 59 minutes of rows, close to the 62 measured. On the 8-core CI machine the same schedule gives about 22.5 minutes of rows with 10 jobs, and the model fault's five runs at once take about 5 minutes, as long as its slowest run (4.7 CPU minutes at ss_hot and at ff_hot in the fault run). With pytest, the extraction and the drawn cells' configurations beside the rows, the estimate for the whole ``.ci/run`` is about 29 minutes, and about 31 with 8 jobs. A whole run on 8 cores has not been made, and the run above used three jobs. Without the image's 90 runs it would be about 24 minutes. The same method gives about 36 minutes for ``.ci/run`` before the changes, which measured 46 to 49 minutes with a second checkout running beside it, so the estimate holds only for a machine that CI has to itself.

With the redrawn core, its route resistance, the route inductance bench (five more chain runs) and the 90 image samples, a clean-clone ``.ci/run`` of commit c41086c with an empty HOME took 40 minutes on 8 cores with little else running: pytest, ``make extract``, 33 minutes of rows and 6 minutes of faults in ``signoff/furlrx.toml``, with the drawn cells' configurations beside it. That is over the 30 minutes that CI aims at, and it stands in signoff/pending (ci_time). The 90 image samples alone take about 40 CPU minutes, and the schedule ends on them, since they were the last rows to start. In that run ``chain_supply`` stopped at ss_hot on the lowered supply with "timestep too small" in its 1 ns cold start, so that deck is back at 0.2 ns steps (``signoff sim ... chain_supply --corner ss_hot`` then gave 0.032 dB and -61.3 dBc). The clean-clone ``.ci/run`` of commit 22b0716, with that deck fixed, took 42 minutes and ended SIGNOFF OPEN on signoff/furlrx.toml (only listed items open) and SIGNOFF PASS on both drawn cells' configurations. Clean-clone ``.ci/run`` runs beside the project with an empty HOME, with nothing else running, took 34 minutes at commit 90124c3 and 35 minutes at commit 88909e8 (2107 s: 29 minutes of rows and 5 of faults in signoff/furlrx.toml), with the same verdicts. Since 22b0716 the commits changed documents, the datasheet generator and, in 2b73d9c, the route insertion's code, whose routed netlists came out identical, so the drop from 42 minutes is most likely the machine's run-to-run spread rather than less work; CI stays over the 30 minutes it aims at. The clean-clone ``.ci/run`` of commit 7237c11 took 43 minutes (2596 s: 37 minutes of rows and 5 of faults in signoff/furlrx.toml), with the same verdicts. Its only change to the simulated netlists since 88909e8 is the quad sinks' source straps, 0.05 um narrower, and the drawn mixer's configuration gained a planted fault of one ``make draw``; why its rows took 8 minutes longer was not found.

Design failures
---------------

Bias
~~~~

* The core started only at 1.41 V on the 100 ns ramp at tt and not at all at ss_cold. The mirror gate (12 to 19 pF at L = 4 um, nearly all of it to vcc) rode up with the supply. The mirror channels were shortened to 2 um (3 to 5 pF), the start-up pull-down ``xmkick`` widened to 200 um, and a 1 pF capacitor from vcc to its gate added, so the kick acts during a fast ramp.
* The first start-up branch, with a weak pull-up, stopped the 1 ms ramp with "timestep too small" (a NaN on an HBT thermal node). It runs with default options since the start-up fix.
* A pull-up gate on vcc or a sense gate on the mirror node did not make a clean planted fault, because the kick capacitor still starts the core or the core runs 6 to 10 times too high and fails only at ss_cold. The planted fault puts the pull-down's drain on the diode node, which leaves the core off at every corner.

* The core runs 2.2 (tt) to 7.5 times (ss_hot at 1.58 V) its settled current at the end of a 100 ns ramp. Widening the start-up sense device from 20 um to 160, 60 and 40 um cut that to 1.3 to 3.4 times, but the LO pair then reached 1.530, 1.548 and 1.508 V at ss_cold with 1.58 V, since the LO buffer's bases come up ahead of its tail only while the core is overdriven. The sense device is back at 20 um and the overdrive is open.

IF buffer
~~~~~~~~~

* A 10 kohm rsil base feed added about 34 fF at each end. The bases are fed by a small hv PMOS pass device with its gate at ground, and a scaled copy sits in the replica's base.
* A 25 uA base stack was starved by the follower base currents (up to 11 uA at ss_hot), which pushed the sinks into triode. The stack runs at about 60 uA.
* The follower current moved 0.5% on a 50 mV supply step, because the drain of the NMOS copy feeding the stack followed vcc. It is cascoded from the ib node, and the stack PMOS is 4 um long.
* A 0.07 V PTAT overdrive on the sinks left their current widely spread (0.38 mA at ss_hot, in triode). The overdrive is 0.23 V and the reference NMOS is wider.
* Nx=4 followers gave 0.64 at 8 GHz, because re is 7.1 ohm and a 440 um sink drain (about 0.6 pF) cost 0.5 dB. The sinks are 320 um and the followers Nx=6.
* On the 100 ns ramp the follower Vce reached 1.497 V at ff_cold, because the base bias was decoupled to ground and held the bases down. The decoupling capacitor goes to vcc.
* In the whole chain the buffer gave only 0.66 at tt and 0.59 at ss_hot, against 0.74 planned. Each hv NMOS sink put about 150 fF and 5 mS on its output at 8 GHz, which cost about 0.7 dB against 50 ohm, and a wider or longer NMOS was no better. The sinks are npn13G2 Nx=10 devices mirrored from one Nx=1 diode (about 35 fF and 0.4 mS). Their current is set by a PMOS whose overdrive is a PTAT drop under the stack's own PMOS diode, so it follows the PMOS and rises with temperature instead of falling as 1/R. The base feeds were halved (about 8 kohm) and the coupling capacitors doubled to 2 pF, which also lowers the load on the mixer's IF node (21 fF and 8 kohm). The buffer now gives 0.73 at tt and 0.68 at ss_hot.
* An NMOS set device feeding a PMOS diode and a mirror of four needed 1.3 V of Vsg, left the NMOS in triode at 0.2 V and moved the gain 0.084 dB on a 50 mV step. A PMOS set device driven from the stack diode replaced it.
* A 400 um set PMOS ran the followers at 3.0 mA (9.6 mW), and the sinks fell to 0.165 V of Vce at ss_hot because the replica repeated only half of the base-current drop. The set PMOS is 310 um, the replica pass device 7 um long, and the drop resistor 7.2 kohm.
* A 50 mV step still turns the buffer's G1 by -0.055 degrees at ss_hot, against a share of 0.05. The followers' base-collector depletion capacitance moves with vcc (75 aF a side per 50 mV at the 423 ohm IF node). A dummy junction to cancel it added 16 fF to the input, and a higher base made it worse, so this is left open.

* On a 100 ns ramp the IF followers carried the whole supply (1.574 V at ff_cold, 1.573 V at tt with 1.58 V), because the sinks turned on before the follower bases rose. Shrinking the 1920/8 um feed and stack PMOS devices to 480/2 um (16 times less gate) fixed tt at 1.58 V and ff_cold, but at ss_hot with 1.58 V the overdriven core put about 0.8 V across the set resistor, so the sinks still led and the followers reached 1.556 to 1.573 V. A 100 ns low-pass (16 kohm and 5 pF to vcc) between the set node and the sink feed's gate now makes the sinks rise about 200 ns after the bases, and the followers reach at most 1.396 V.
* The sink Vce was a PTAT drop (0.23 V cold, 0.43 V hot). A replica of 0.3 Vbe on a 3.6 kohm foot gave 0.357 V cold and 0.359 V hot but raised the base bias by 75 mV at ss_hot. A 2.9 kohm foot gives 0.32 to 0.35 V at every corner.
* After that change the replica device reached 1.470 V at ss_cold with 1.58 V, because its pass device charged its base slowly. A 100 fF capacitor from the base bias to the replica base brings it to 1.146 V.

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
* A 50 mV supply step turned the mixer's G1 by -0.31 degrees at tt (-0.42 at ss_hot) while its size moved 0.012 dB, which is enough for a ghost sideband near -51 dBc on the whole chain. Stepping each supply group of the mixer alone showed that the gm pair's collectors following vcc gave -0.24 degrees (their Cbc and transit time move with Vcb), the quad collectors following vcc through RL -0.02, and the PMOS mirror's output conductance -0.04 (1% of quad sink current turns G1 by -0.1 degree). The gm bases now hang a fraction of a Vbe under vcc (a diode-connected cell from vcc with an rsil divider across it), so Q3 and Q4 keep about 0.17 V of Vcb at any supply, an hv NMOS tail replaces the common resistor, and the ib reference and PMOS mirror are cascoded so the tail and sink currents hold within about 0.1%. The mixer now turns -0.05 degrees.
* A mirror of ib pulling vb_gm down, with a cascode gate on vb_gm, made a positive loop whose operating point had ib at vcc and the gm pair off. vb_gm is made passive.
* A plain divider for vb_gm (0.88 vcc) left 12% of the step on Q3 and Q4. The fraction of a Vbe under vcc follows 48.9 mV of a 50 mV step.
* The turnaround cascode left saturation at ss_cold, because the PMOS mirror gate sits near 0.38 V there. It is wider, with a lower gate tap.
* On the 100 ns ramp the gm pair carried the whole supply (1.58 V at ff_cold), because vb_gm sat on 1.35 pF charged by 100 uA after the core started. vb_gm now rises with vcc.
* The LO buffer's temperature-flat base bias (a Vbe multiplier on a PTAT resistor) held the LO bases low through its 21.7 kohm divider while the tail was already on, so the LO pair reached 1.508 V at ff_cold on the 100 ns ramp. Its decoupling capacitor goes to vcc, which gives 1.443 V.
* The quad sink and LO tail Vds were PTAT drops (0.18 to 0.29 V over temperature), so at ss_cold and 1.38 V the sinks sat at 0.18 V and the LO tail at 0.16 V, and at ss_hot the quad reached 0.33 V of forward Vbc at -25 dBm. Both base feeds are now Vbe multipliers on a PTAT resistor, which hold the sink Vds at 0.22 V and the LO tail at 0.26 V from -40 to 105 C, and the forward Vbc at 0.23 V.

* On a 100 ns ramp the quad carried 1.578 V at ff_cold and 1.541 V at tt with 1.58 V, about 45 ns after the ramp, because the quad sinks pulled the quad emitters to ground while the quad bases were still rising. Returning the quad base capacitor to vcc did not help. A hold device now shorts the sink gate until the quad base bias turns its sense device on, so the sinks start after the bases, and the quad stays under the LO pair's 1.436 V at ff_cold in the start-up runs of the start-up table.
* The drawn mixer needed 20 um PMOS fingers in the two wide mirror devices, so that no point lies over 20 um from its well tie, and every long rsil is a chain of straight segments, each about 1.3 um shorter per joint than an even split to make up for the 18 ohm of its two end contacts.
* The first floorplan of the LO buffer met every route budget with wide bands at the minimum space, a Metal3 plate over each tail half and a Metal2 bar along each row of emitters. It carried 70 fF on each LO output and 46 fF on each base, 25 fF from lo_p to lo_n, and the image at tt fell from -55.5 to -50.4 dBc. Two Metal3 bands at the minimum space couple about 0.18 fF per um. The bands are now 1 or 1.2 um tall and at least 1 um from other signal nets, the outer columns reach their band on a 0.6 um Metal2 riser, and the tail drains meet on Metal3 fingers, which brought each output to 34 fF.
* Dropping the Metal4 that ran beside each band from the load to the output landing saved 3 fF a side but left load_p at 2.53 ohm at 105 C, over the 2 ohm budget, because the load's current crossed the cuts of a single cell. The Metal4 is back, and the loads moved 3.7 um inward, with the ground risers beside the substrate taps, which gives 1.67 ohm.
* With the totals balanced, the image at tt still read -53.6 dBc. Both base straps rise to the caps above the pair, so they crossed the upper row's outer-column collectors, which are all lo_n, and the lo_n band above that row lies 3 um nearer the caps than the lo_p band. lo_n coupled 2.38 fF to base_n against 2.03 fF from lo_p to base_p, and 1.00 fF to base_p against 0.70 fF from lo_p to base_n. The straps now rise between the third and fourth columns, over no collector pad, both start from the lower base band, and the caps sit 3 um higher. The differences are 0.12 and 0.13 fF, and the image reads -56.3 dBc.
* The first floorplan of the mixer drew its signal routes as full-width stacks of two and three metals. Its extraction carried two to three times the first drawing's wiring capacitance and the chain gave 1.7 dB at tt. With narrower routes on fewer metals it gave 10.3 dB, with the IF nets at 37 and 34 fF.
* The IF nets then left the quad band at opposite ends, and if_p crossed the core on TopMetal1 to reach the right edge. It carried 9 fF more than if_n, and the image rose from -61 to -47 dBc. Both nets now leave at the right end, and the image reads -54 dBc.
* The LO feeds on TopMetal1 over the supply planes carried 27 fF a side. On TopMetal2 they carry 12 fF.
* The quad sinks' drain Metal1, contacted over the whole width of 44 strips a side, put 18 fF from each quad node to the sink gate. Contacts over 30% of each strip give 10.5 fF, and the drains keep most of that length for their vias, which holds the sink route at 0.80 ohm hot.
* The tail bus crossed under the gm array on Metal4 over the rf plates. A Metal3 via field added to those plates then coupled rf to the tail by 2.4 fF, and the chain lost 0.14 dB at tt. The bus crosses on Metal5, which gave 0.1 dB of that back.
* rf_n read 2.3 ohm hot, because its Metal2 plate must stay under row 3's base strip and its straps met the plate through one row of Via2 cuts. A Via2 field over the whole plate and 2.5 um straps give 0.83 ohm.
* The quad sinks' source bands stood 0.35 um from their drain bands, which the vias' 0.06 um Metal3 margins brought to 0.23 um between the 0.57 um source strap and the 2.1 um drain plate, against the 0.24 um of rule M3.e. signoff's DRC did not report it, because the kit's deck measures two wide lines with shielding on. The bands stand 0.4 um apart, which gives 0.28 um with the same via rows, and layout/wide_space.py checks the wide-line rules.
* LVS found gate bars that crossed guard rings and shorted ib to gnd and gate_p to vcc, and a few base and emitter straps that stopped short of their bus. DRC found Metal1 0.21 um from a gate contact where a wide bus merged ring contacts, 2.4 um gaps between wells, ptap and Metal3 wide-metal spacing, Via2 cuts off the grid where two via areas overlapped in part, and IF load rsil over the quad dummies' substrate ring. The gate bars cross the rings on Metal2 bridges, and the rest were redrawn.

LNA
~~~

* Four Nx=10 devices at 1 mA each could not reach 50 ohm with any Le, because the base-collector capacitance shunts the degenerated input (about 30 ohm). An L-section lifts it to 50 ohm.
* A low-pass L-section (shunt capacitor and a larger Lg) put Lg's loss on the low-impedance side, with NF 3.65 dB at tt and 5.8 dB at ss_hot and S11 of -9.9 dB at ss_hot. A high-pass L-section (shunt coil at the pad, series DC block) gives 3.09 and 5.07 dB.
* Rollett K fell to -0.38 near 49 GHz with Lb at w^2 Lb Cpi = 0.21, with |S11| and |S22| near 0.95 there, because Lb's reactance keeps Q2's base from being an AC ground at high frequency. Lb went from 170 to 130 pH and an 8 ohm rsil sits in the tank capacitor's arm, which makes the tank lossy above the band. w^2 Lb Cpi is 0.15 to 0.18 since then, under the planned 0.2 to 0.3.
* A long rsil across Lb made K worse (-0.79 at 37 GHz), because a long rsil brings its own substrate capacitance. A series rsil in Q2's base cost 0.7 dB of NF. Neither is used.
* Q1's current started at 3.89 mA, because the diode-connected reference loses about 41/beta of ib to base currents and Le's loss drops 4 mV. The reference's emitter rsil is trimmed by about 2 mV. A beta helper does not fit under the 1.0 V limit on ib.
* The top netlist's wire loads moved the gain peak to 23.25 GHz. The tank MIM went from 216 to 188 fF.
* In ngspice a vector named ``h`` clashes with a built-in constant, and ``meas`` does not run on noise results.
* In the whole chain the first LNA left the conversion gain at 4.75 dB at ss_hot, where the LNA alone lost 3 dB (Q1 at 3.28 mA from an 82 uA reference, the tank peak near 23 GHz). The tank now peaks near 27 GHz alone and forms a double-tuned pair with a step-up RF balun (lp 190 pH, ls 300 pH), which holds the LNA's gain within 0.9 dB over the corners.
* With Q2's base on vcc, Q1's collector followed the supply, and Q1's 53 fF of base-collector capacitance turned G1 by 0.36 degree per 50 mV. Q2's base now sits on a reference of 1.54 Vbe plus a PTAT drop (1.35 V at tt), fed by a PMOS from vcc, so Q1's collector holds near 0.5 V. At ss_cold and 1.38 V the reference needs more than the supply, its feed leaves saturation and Q2's base follows vcc as before, which leaves -0.42 degrees there.
* Q2's collector junctions still grow as vcc falls. An Nx=5 HBT with its base on the tank and its emitter and collector on Q2's base reference, 0.16 V forward, has a capacitance that falls instead, and holds the LNA within 0.06 degree per 50 mV at tt, ss_hot and ff_cold.
* A larger Lb pulled Rollett K down near 50 GHz (1.6 at 120 pH). Lb is 90 pH, so w^2 Lb Cpi is 0.11 to 0.12, under the planned 0.2 to 0.3 and far from 1. The base inductor gives less transconductance boost than planned.
* A plain 1.69 Vbe multiplier for Q2's base gave 1.175 V at ss_hot (Q1 Vce 0.41 V, S11 -10.0 dB) and 1.48 V at ff_cold, where its PMOS feed left saturation. The reference is 1.54 Vbe plus a 0.15 V PTAT drop from an ib-derived sink.
* The 8 ohm rsil in the tank capacitor's arm was about 160 ohm of parallel loss at 24 GHz that grew with rsil, so the tank stayed near 53 ohm while gm fell at ss_hot. It was removed, which dropped K to 0.48 near 48 GHz, and Lb at 90 pH restores K of at least 2.8.
* PMOS junction areas were first written in the wrong unit (a million times too large). AC results hardly moved, but at ff_cold the chain transient stopped at its first step and at tt the chain read 1.2 dB low. The areas follow the kit's finger formula.
* The LNA's supply step read 0.037 dB and -0.16 degrees at ff_cold at the default tolerance, which was operating-point error (0.3% of Q1's current), not the step. ``lna_sp`` solves both points at reltol 1e-4.
* On a 100 ns ramp Q2 reached 1.57 V at ff_cold because its base reference lagged vcc by 0.75 V, and the feed PMOS's gate rode up with vcc. Q2's base reference has to rise at once, or Q2's emitter stays low. Its AC ground returns to vcc, and a gate capacitor holds the feed PMOS on while the supply ramps.

* The LNA's Q2 base reference was carried to ground by one HBT, which held 1.41 V at rest and reached 1.518 V at tt and 1.557 V at ss_cold on a 100 ns ramp to 1.58 V, because the overdriven core pulled its tap down while the feed charged the reference close to vcc. A diode-connected HBT now sits over the multiplier device, so the reference is shared by two junctions in series. Neither exceeds 0.92 V.

Whole chain
~~~~~~~~~~~

* The first chain runs at ss_cold reached their operating point only through ngspice's transient fallback. The chain's measurement refuses a run whose PTAT core node sits under 20 mV, so a core left off by the fallback cannot pass as a result. The runs so far all had the core on.
* The start-up bench first stopped at the end of each ramp and read at most 1.437 V. Run on for twice the ramp plus 500 ns, it shows the blocks settling after the supply: at ff_cold the quad sinks pull the quad emitters to ground about 45 ns after a 100 ns ramp while the quad bases are still rising, so the quad carries 1.578 V, and at ff_hot an IF follower reaches 1.572 V about 260 ns after the ramp. Both are fixed by bringing the bases up before the sinks (mixer and IF buffer above).
* ngspice's ``vecmax(a, b)`` forms a complex number, so the first start-up bench read Vce too low. Vce is now taken by one script over every npn13G2 of the flattened netlist, in every transient.

* With the extracted core, the chain's DC operating point failed at ff_cold with either solver: Newton's method, gmin stepping and source stepping all failed, and the transient fallback stopped with "timestep too small" and a NaN on an HBT thermal node. The same failure had stopped chain_supply at ss_cold on the schematic. Every chain transient now starts from a 4 us transient from zero at a 1 ns step (ngspice's ``optran 0 0 0 1n 4u 0``), which also takes the bias core through its own start-up. That start was tried first in ``lna_sp`` too, where ngspice then crashed (exit -11) in its ``sp`` analysis at tt, and in ``cascade_noise``, whose frozen-quad noise run then read 1.0 dB of gain at ff_hot against 15.5 dB from the transients. The small-signal benches therefore keep Newton's point. In ``lna_sp`` the second operating point of the LNA's own supply step stalled dynamic gmin stepping for over ten minutes at ff_cold, so that step runs in a bench of its own (``lna_supply``) outside the sign-off. In ``cascade_noise`` the first operating point stalled the same way at ff_cold after the LO buffer pair grew to eight cells a side. Ten fixed gmin steps with ngspice's own fallback failed at tt, and the same bound in ``lna_noise`` left 7.6 mV of drift at ss_cold. ``cascade_noise`` then took every operating point from the cold-start transient, its noise runs included. With the quad forced, that start read the frozen gain about 3 dB under Newton's point at tt, and at ss_hot 5.81 dB against 8.95 dB from the transients, which the bench's script refused. The cause is ngspice's small-signal analyses after ``optran``, which read wrong on unchanged node voltages (see the operating points of the small-signal benches). The bench now seeds Newton's point with the cold start's node voltages (``measure/nodeset.py``) and reads 7.03 dB at tt and 10.71 dB at ss_hot, as Newton's point alone did where it converged. The model's LNA and IF buffer deck, which had found no point at ff_cold, runs the same way.
* Removing the rsil bodies' floating nets from the extracted netlist did not help the DC solution at ff_cold, so they stay, and only the operating-point check leaves them out.

Cascaded noise estimate
~~~~~~~~~~~~~~~~~~~~~~~

* A ``.save`` line in the netlist stopped the noise runs ("no data saved for Noise analysis"). The save list sits in the control loop after each reset.
* Per-device noise vectors appear only when ``.noise`` is given a summary count of 1. ngspice also writes component vectors (``_rb``, ``_ic`` and duplicate ``_flicker`` names), so the script keeps the device totals only and checks that they add up to ``onoise_spectrum``.
* 100 uA of quad forcing put 0.24 V of forward Vbc on the on quad device at ss_hot. 70 uA gives at least 9 Vt of drive at every corner.
* The IF transfer for the band weights is taken with a current injected at the quad collectors, because a current injected at the emitters is mostly carried away by the fold network at 8 GHz.
* The estimate misses 8 dB at tt (9.9 dB). The largest term is the on quad device's own noise: the 300 pH fold coil and the 1 pF fold capacitor are series-resonant near 9.2 GHz, about 6 ohm at the quad emitters at 8 GHz, so a fully on quad device amplifies its base-resistance and shot noise into the IF. The estimate counts it as a device that conducts half of every LO period, which is an upper bound.
