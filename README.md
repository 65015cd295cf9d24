# furlrx

furlrx is the 24 GHz receive front end of an FMCW radar chip, delivered as hard IP on IHP SG13G2. It converts the antenna signal at 24 GHz to a differential first IF at 8 GHz that drives 100 ohm, with a 16 GHz LO (two thirds of RF) from a -5 dBm source, so LO self-mixing lands at DC. It runs from one supply of 1.43 to 1.58 V over -40 to 105 C. The signal path is npn13G2 HBTs only, and sg13_hv MOS devices appear only in bias and current sources. The design concern is conversion gain that does not move with the supply, because supply ripple puts sidebands on every beat tone and those read as ghost targets.

```
rf_in ──► LNA ──► RF balun ──► gm pair ══ fold ══► quad ══► IF loads ──► IF buffer ──► if_p / if_n (100 ohm)
                                                    ▲
lo_in ──► LO balun ──► LO buffer (CML) ─────────────┘
bias (PTAT constant-gm core with start-up) ──► a reference current into every block
```

| Cell | File | Ports |
|---|---|---|
| furlrx (top) | cells/furlrx.sp | rf_in lo_in if_p if_n vcc gnd |
| lna | cells/lna.sp | rf_in rf_out vcc gnd ib |
| mixer | cells/mixer.sp | rf_p rf_n vb_gm fold_p fold_n lo_p lo_n if_p if_n vcc gnd ib |
| lo_buffer | cells/lo_buffer.sp | lo_p_in lo_n_in lo_p lo_n peak_p peak_n vcc gnd ib |
| if_buffer | cells/if_buffer.sp | in_p in_n out_p out_n vcc gnd ib |
| bias | cells/bias.sp | vcc gnd ib_lna ib_mix ib_lo ib_if |

The coils and baluns are lumped models with a Q of 15 (cells/passives.sp). They sit in the top netlist, outside the mixer and LO buffer, together with the estimated wire loads on the nets between the blocks.

## Results

RESULTS_TABLE

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Magic, KLayout, netgen, Python 3 and the `signoff` command. `signoff` is the project's sign-off tool, and its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Set up and run the whole sign-off:

    python3 -m pip install -r requirements.txt
    make check

`make check` is the test command. It runs the measurement code's tests with pytest and then `signoff run signoff/furlrx.toml`. To run every bench at one corner while you work, use `make sim CORNER=ss_hot`, or one bench with `signoff sim signoff/furlrx.toml chain --corner tt`.

| Target | What it does |
|---|---|
| `make check` | pytest, then the whole sign-off run |
| `make test` | pytest alone |
| `make sim CORNER=tt` | every bench at one corner |

## Benches

| Bench | Figures | Method |
|---|---|---|
| chain | cg_db, image_dbc, power_mw, vce_max_v | whole chain, RF at -40 and -25 dBm, each at RF phases 0 and 90 degrees |
| chain_p1db | compression_db | the same runs, gain at -40 dBm less gain at -25 dBm |
| chain_supply | gain_shift_db, phase_shift_deg, ghost_dbc | whole chain at the corner's supply and 50 mV below |
| lna_sp | s11_max_db, k_min, delta_max, lb_cpi, ze_min_ohm, q1_ma | LNA S-parameters with the balun and mixer as load, K and delta by scikit-rf |
| lna_noise | nf_db | .noise from 23.5 to 24.5 GHz, 290 K source |
| lna_kick | kick_decay_ratio | a bias kick with no RF, ringing must decay |
| startup | core_ua, vce_max_v | supply ramps of 100 ns, 10 us and 1 ms from discharged nodes |

Two products land on the 8 GHz IF, RF - LO and 2LO - RF. Each chain figure therefore comes from two transients at RF phases 0 and 90 degrees, and the IF phasor X read over eight whole IF periods gives the wanted gain G1 = (X0 - jX90)/2 and the image G2 = (X0 + jX90)/2. Conversion gain is the transducer gain, IF power into 100 ohm over the power available from the 50 ohm source. The largest Vce is taken over every HBT of the netlist in every chain transient, the -25 dBm runs included.

## Documents

- doc/design_review.rst: the review of the plan, each finding with its fix and the run that covers it.
- doc/design_notes.rst: design failures with their causes and fixes, the gain table per corner, headroom, and run times.
