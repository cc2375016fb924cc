.. ==============================================================================
.. design_review.rst  review findings, fixes and covering runs
.. ==============================================================================

=======================
dorail design review
=======================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table below keeps each finding with its failing case, its severity, the fix that went into the design and the bench or record that covers it. Benches are named as in the sign-off configuration, and a bench "at every corner" runs in ``signoff run`` at tt, ss_cold, ss_hot, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold the zener voltage plus both tail saturation voltages exceeds the supply, so the zener never turns on and gm dips at mid common mode.
     - high
     - Input pairs near gm/Id of 15, tails with V_DSsat below 0.1 V, P pair n-well tied to its source. The stack reads 1.433 V at ss_cold against a budget of 1.52 V.
     - gm and zener_loop at every corner; headroom at ss_cold (rows tail_stack, pbias_ab); headroom table of the README
   * - R2
     - The tail multiplier sets no overlap gm, leaving a plateau step of 11 to 19%.
     - high
     - The replica fraction I_r/S is set by unit count in the tail array. S is 11 units, M24 and M23 take 2, and 2 spare units allow a change.
     - gm at every corner (row gm_variation)
   * - R3
     - Offset at common mode 0.1 V fails with small P devices and a bottom mirror carrying the whole P tail.
     - high
     - P pair W L of 140 um2, N pair 22.5 um2, replicas alike, summing mirrors at L of 3 um or more.
     - offset, 30 samples at every corner. With the extracted input stage, in the release run of 2026-12-25 after the leaf schematics were redrawn, the sigma at 0.1 V is 2.64 to 2.84 mV over the five corners, and the largest, at VDD - 0.1 V, 3.11 mV (ss_hot)
   * - R4
     - Fixed top sources over one bottom mirror let the class-AB current follow the common mode.
     - medium
     - Two cascoded mirrors, both biased by the floating current source M41 M42.
     - iq at tt; loop at every corner over the whole common-mode range
   * - R5
     - Regular bias stacks in lvt translinear loops move the output quiescent current by 3 times over process.
     - high
     - The class-AB bias stacks use the lvt type, length and current density of the devices they copy.
     - iq at tt; loop at ss and ff corners
   * - R6
     - With M43's well at VDD, pbias_ab falls near or below VSS at ss_cold and M43 cuts off.
     - high
     - M43 and its replica in an n-well tied to their source. pbias_ab reads 0.263 V at ss_cold with the output stage resized for finding L2.
     - headroom at ss_cold (row pbias_ab); loop at ss_cold
   * - R7
     - The phase margin budget does not close at common mode VDD - 0.1 V (about 42 deg).
     - high
     - res_high_po nulling resistor in series with the Miller capacitors, output and mirror poles sized at both common-mode ends.
     - loop at every corner in 25 mV steps (row phase_margin)
   * - R8
     - Power-down leaves gp, gn and the zener output floating, and the reference diode keeps drawing.
     - medium
     - Switches pull gp to VDD, gn to VSS and zout to the low tail, and a series switch opens the reference path. The output is high-impedance at 27 C and below (0.58 nA at most at tt), but at 105 C the lvt output PMOS M39 leaks below threshold with its gate at VDD, so the output gives up to 8.7 nA at ss_hot and 487 nA at ff_hot; the datasheet states it.
     - startup at every corner (rows startup_time, startup_supply_return, power_down_current); pd_output at every corner (rows power_down_leakage, power_down_drift, power_down_level, reported); pd_pulse at every corner (row power_down_recovery)
   * - R9
     - The gm and zener_loop benches cannot give their figures without ports into the loop.
     - high
     - zout and zgate are ports of dorail_input, joined in dorail_opamp. gm is now read from the fold currents (case S2 below).
     - gm and zener_loop at every corner; pytest cases of the gm measurement
   * - R10
     - Common-mode steps of 0.2 V in the loop bench can miss the knees.
     - medium
     - The loop bench steps the common mode by 25 mV and ends exactly at VDD - 0.1 V.
     - loop at every corner

2 Second review of the plan
===========================

A second reading of the plan gave three more cases. Each was simulated with the shortest bench that shows it, and each is kept as a row of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ss_cold the floating source stacks a standard V_SG, a standard V_GS and the V_DS of M41 M42 in one branch, which does not fit in 1.62 V, so I_F cannot flow.
     - high
     - M41 (PMOS) sources I_F into the bottom mirror's input and M42 (NMOS) sinks I_F from the top mirror's input, each in its own branch. At ss_cold, in the run ``signoff sim signoff/dorail.toml headroom --corner ss_cold`` of 2026-12-25 with the extracted input stage, M42 has 0.443 V of V_DS against 0.073 V of V_DSsat, and M41 0.957 V against 0.077 V.
     - headroom at every corner (row floating_source_margin)
   * - S2
     - gm read as open-loop gain times frequency falls with the output-stage gain near the rails, so a gm rise of 25% reads as 6%.
     - high
     - The gm bench reads the AC currents at the four fold ports of dorail_input through 0 V sources and divides their signed sum by the differential input.
     - gm at every corner (row gm_variation); pytest cases of the gm measurement
   * - S3
     - A dead amplifier whose output never moves reads a start-up time near zero, and the quiescent-current row has only a maximum.
     - medium
     - The startup bench starts the output at 0 V and prints settle_us only when the final output is within 20 mV of the input and the supply current is within 10% of the operating point's.
     - startup at every corner (rows startup_time, startup_final_error, startup_supply_return)

3 Review after the first landing
================================

The first landing met every row at tt. Its review found the seven faults below from single operating points, netlists and waveforms of the landed design. Figures in the fix column come from the runs ``signoff sim signoff/dorail.toml BENCH --corner CORNER`` of 2026-12-25, with ``dorail_input`` extracted from its layout (capacitance only) and the other cells from their schematics, unless the text names another view.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - At ff_hot and common mode 0.1 V the P pair ran in triode (M3 V_SD 64 mV against V_DSsat 158 mV), and its fold gm fell to 49.5 uS. The cascode gate came from a long diode that did not track the cascodes.
     - high
     - The cascode gates come from replicas at the cascodes' own current density, and the bottom mirror is wide. The least margin of M1 to M4 at their own common-mode end is 0.138 V at ff_hot (0.305 V at ss_hot), and gm_variation reads 12.1% at ff_hot and 16.7% at ss_hot.
     - headroom at every corner (own row input_pair_margin); gm at every corner (row gm_variation)
   * - L2
     - At ff_hot the cascode M34 had 13 mV of V_SD against 190 mV of V_DSsat, because the weakly inverted output device M39 had too little V_SG. The loop gain fell to 50 to 60 dB and thd missed at ff_hot (-54.6 dBc).
     - high
     - M39 moved to L = 1 um, so its V_SG clears the top mirror and cascode, and the mirror V_SD is set by tracking triode devices. The least margin of M31 to M38 over common mode is 0.0565 V (ff_cold) to 0.070 V (ss_hot); the least loop gain at 20 kHz over the tone's range is 61.1 dB (ss_hot); thd reads -66.0 dBc at ff_hot and -55.5 dBc at ss_cold, its worst corner. At the crossing fs_hot M34 kept only 12.7 mV until the top mirror was widened for the margin over mismatch (M31 M32 at 192/0.5 um, MB28 at 3.2 um); the release run of that design reads 56.3 mV (ss_cold) to 70.5 mV (ss_hot) and the crossings run 51.6 mV at fs_hot.
     - headroom at every corner (own row summing_margin); loop at every corner (own row loop_gain_20k); thd at every corner; the crossings
   * - L3
     - At tt the crossing moved from 30.6 MHz at common mode 0.3 V to 17.6 MHz at 1.65 V, because the top mirror's pole sat near it.
     - high
     - The mirrors are shorter and wider (top L = 0.75 um, bottom L = 0.5 um), with their poles above four times the crossing. Between 0.3 V and 1.65 V the crossing at tt now stays within 30.7 to 37.9 MHz. Over the whole range the row still misses (72.1% at tt, 120.7% at ff_hot): in the last 50 mV before a rail the source device M39 runs in triode and the crossing falls. Four attempts are kept in the design failures; the row stands on the pending list.
     - loop at every corner (own row ugf_spread)
   * - L4
     - The zener loop was judged at VDD/2 only, where its gain changes least, and a sweep to the rails voided the run.
     - medium
     - The zener_loop post reads the least phase margin over the common modes where the loop's gain at 1 kHz exceeds 10 dB, with the window's ends, and does not void when the loop is open near the rails. M21 is 80 um wide so the window holds VDD/2 at ff_hot. The least margin over the window is 68.2 deg or more at the five corners and 67.96 deg or more at the crossings.
     - zener_loop at every corner (own rows zener_loop_margin_window, zener_loop_window_mid); pytest cases of the zener_loop post
   * - L5
     - The headroom rows read ``@m`` probes, which the extracted netlist renumbers, so they would void once the input stage was drawn.
     - high
     - The headroom bench reads labelled nets of ``dorail_input`` and takes V_DSsat of M1 to M6 from kit devices of the same type and size driven to the same terminal voltages; ``@m`` probes remain only in the schematic cells. The headroom rows give figures at every corner with the extracted input stage.
     - headroom at every corner, with dorail_input's layout key set
   * - L6
     - A finger moved off its common-centroid place keeps its nets, and capacitance-only extraction with gradient-free models cannot catch it.
     - medium
     - The planted layout fault changes connectivity instead: one drain contact of an M3 finger is left out, so that finger's drain floats.
     - the layout fault of the drawn input stage's configuration, caught by lvs
   * - L7
     - The drafted model had no term for the op-amp's input capacitance, which changes with common mode and works against 112.6 kohm of the network.
     - high
     - The cin bench writes the input capacitance at every 25 mV of common mode. At tt it reads 58.2 fF at VDD/2, 233 fF at 0.55 V, 336.5 fF at 1.5 V and at most 361.6 fF at 1.7 V. The model takes the input charge Q(v) from the input current at each common-mode step and prints each term's THD alone: at tt the input charge alone gives -59.91 dBc, the offset -78.78 dBc and the loop gain -96.06 dBc, and all terms -60.17 dBc against -60.89 dBc on transistors.
     - the model bench at every corner (row model_thd_agreement at tt, 0.72 dB; row model_thd); pytest cases of the model

4 Review after the specification was built
==========================================

With every locked row met at the five corners, the landed design was reviewed again from a clean-clone CI run, 30-sample mismatch runs of the thd bench, a balanced-drive loop deck, supply-rejection decks and a new user's first commands (M1 to M7), and the planned cutoff trim was read against the design (P1 to P5). The table below keeps each finding. Findings whose fix is not yet in the design say so. Figures of the fixes M1 to M7 and P4 come from the release run of the margin over mismatch, ``signoff run signoff/dorail.toml --release`` of 2026-12-25 (extracted input stage, other cells schematic, model figures marked as such), and from the crossings run of the same design. Figures of P1, P2, P3 and P5, whose fixes came with the cutoff trim and the drawn network, come from the release runs of ``signoff/dorail.toml`` and ``signoff/dorail_network.toml`` on commit 3f1913b of 2026-12-25 (extracted input stage and network, other cells schematic) and from the crossings run of the same design.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - thd is met at nominal matching only. Over 30 fixed-seed samples it reads -55.6 to -53.7 dBc at ss_cold and -61.2 to -56.3 dBc at tt, led by HD2 from the op-amp's input charge against the network's 112.6 kohm. The same command on the design before the change, ``signoff sim signoff/dorail.toml thd --corner ss_cold --samples 30``, read -55.61 to -52.97 dBc.
     - high
     - The network's impedance is halved (R1 and R2 28.1 kohm with the source, C1 16.8 pF, C2 7.9 pF, about 6150 um2 more MIM), with the reason in the schematic's texts. Input pairs of half the area would cut the charge swing alike at nominal matching, but the model gave a worst of 30 draws of -54.49 dBc for them against -56.56 dBc, because their offsets grow. The release run reads nominal thd of -61.65 dBc (ss_cold) to -72.68 dBc (ff_hot), the 30 samples -61.69 to -56.68 dBc at ss_cold and no worse than -57.78 dBc at the other corners, and output noise 61.8 uVrms at tt against 79.7 uVrms before. The model's worst of 200 draws stays at -51.25 dBc at ss_cold, set by the step between the pairs' offsets across the knees; three attempts are recorded and the row stands on the pending list.
     - own rows thd_mismatch and thd_margin at every corner; model bench at every corner (model_thd_agreement 0.23 dB at tt, row model_thd_mismatch_worst with records model_thd_mismatch_worst A to C under ``doc/attempts``); fault p_pair_long_thd
   * - M2
     - With balanced drive at ss_cold the crossing rises from 34.7 MHz at VDD/2 to 47.7 MHz at 1.43 V, with 57.9 deg of phase margin there, and 53.34 deg at the ss, res and cap low crossing, while gm moves 15%.
     - high
     - Operating points at ss_cold showed the cause: above about 1 V only the N pair drives gp, and M43 M44 (69 and 249 uS at 1.41 V) cannot hold gn to gp at the crossing, where CM2 is about 2.9 kohm, so the magnitude of v(gn)/v(gp) at 40 MHz fell to 0.31 to 0.40. A capacitor CC from gp to gn ties the gates there, so either pair drives CM1 + CM2. Once the top mirror was widened for the summing margin at fs_hot (L2), CC was set to 1.0 pF with CM1 and CM2 at 17.5 and 25.75 um square, between the spread at ss_hot and the margin at ss_rc_low. The release run reads ugf_spread_tone of 15.1% (ff_hot) to 23.1% (ss_hot) and phase margin of 68.9 deg or more; the crossings run reads 14.4 to 21.1% and 58.2 deg at ss_rc_low.
     - own row ugf_spread_tone at every corner; loop at every corner (row phase_margin); ``make crossings`` (phase margin at ss_rc_low)
   * - M3
     - ugf_spread misses at every corner (40.0% at ss_cold to 120.7% at ff_hot), because the crossing falls in the last 50 mV before a rail, where the lvt output PMOS sources the load in triode.
     - medium
     - None within the specification's load. Four attempts, each run again in full with the loop bench, gave 47.6% at best (attempt D at tt), and that one puts the summing cascode M34 in triode at ff_hot (-41.7 mV).
     - the locked row ugf_spread with out_of_reach naming the records ugf_spread A to D under ``doc/attempts``; loop at every corner; its pending row
   * - M4
     - ``make filter``, the README's first command, stopped on a fresh clone, because the thd bench's post needs ``build/venv``, which only ``make test`` built.
     - high
     - Every bench target depends on the venv, the layout and the netlists. ``.ci/run`` runs ``make filter`` and then ``make test`` on its clean clone before anything else is built.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - M5
     - The leaf schematics were grids of devices joined by net labels, so no mirror, cascode, fold or loop could be seen.
     - medium
     - Each leaf schematic is redrawn as a circuit, supplies at the top and bottom, signal from left to right, mirrors side by side and cascodes stacked, with wires for local nets and labels for ports and nets that leave the sheet. Devices, sizes and connections are unchanged.
     - every ``build/*.spice``, with continuation lines joined and lines sorted, compared before and after the redraw: no difference
   * - M6
     - The Python packages were installed at whatever version the registry gave that day.
     - low
     - ``requirements.txt`` pins every imported package and its dependencies to an exact version, and the Makefile builds the venv from it.
     - ``.ci/run`` on a clean clone
   * - M7
     - The filter rejects its supply by 46.1 dB at 1 kHz at tt (44.8 dB at ss_cold), 4.9 mV of offset per volt, because the two halves of the split floating source change their currents by different amounts with the supply.
     - high
     - Operating points at 1.8 V and 1.9 V at tt showed that 0.18 uA of M42's rise came through its bias branch MB2, MB3 and MB6, which M41 had no counterpart for, and 0.19 uA from M42's own output conductance. MB6 now copies MB5, so both halves copy MB4's branch, M42 has the cascode M42C on nbias_casc, and MB7 has a matching copy MB7C so that M42's current stays equal to M41's. The release run reads 76.1 dB (ss_cold) to 79.0 dB (tt) at 1 kHz, 55.5 dB or more at 100 kHz and 37.3 dB or more at 1 MHz; floating_source_margin stays at 0.113 V or more.
     - the psrr bench at every corner (own row psrr_1k; reported rows psrr_100k and psrr_1m); ``make crossings``; headroom (row floating_source_margin)
   * - P1
     - An off trim unit's plate left floating is pushed past a rail by the tone's trough, so its switch's drain junction conducts and rectifies; about 6 nA of leakage spends the THD budget.
     - high
     - An off unit's switched plate is held by a small lvt gate on the node of its other plate: x for C1's units, out for C2's, which follows inp. The unit then carries no signal, its switch's junctions stay reverse-biased over the swing, and the op-amp or the network supplies their leakage. The release run on commit 3f1913b reads thd_trimmed of -62.07 dBc (ss_cold) to -70.51 dBc (ff_hot) at the codes found, after 50 us of quiet input, against thd of -62.06 to -70.52 dBc at the default code, so the off units add no distortion that the run resolves.
     - own row thd_trimmed at every corner (trim bench) and at every crossing (``make crossings``); LVS of ``signoff/dorail_network.toml``, which holds each hold gate's connection
   * - P2
     - A code found at one temperature drifts about 8% over -40 to 105 C, and a 4-bit step alone is 6% at the low end.
     - medium
     - Five bits, 2.6% of the cutoff per code near 500 kHz, over 0.72 to 1.38 of the nominal capacitance. The datasheet's section "Cutoff trim" gives the controller the search: at power-up and again after 20 C of temperature change, at the temperature of use, with a 50 kHz and a 500 kHz test tone through the ADC, top bit first, and the nearer of the last two codes. The release run on commit 3f1913b reads the trimmed cutoff at 493.4 to 500.0 kHz, and a code found at 27 C held at the corner at 472.9 kHz (ss_hot) to 512.3 kHz (ff_cold); the crossings run reads 494.7 to 505.0 kHz trimmed and 476.7 to 513.6 kHz held.
     - own row cutoff_trimmed and reported row cutoff_held at every corner and crossing (trim bench); trim fault trim_c2_bit4_on_bit3, caught by cutoff_trimmed (560.2 kHz at tt)
   * - P3
     - A transmission gate of regular devices on C1's output side is open near mid-supply at ss_cold (45.8 kohm at 0.88 V against 526 ohm for an lvt gate).
     - high
     - C1's switches are transmission gates of nfet_01v8_lvt at W 1 um L 0.42 um and pfet_01v8_lvt at W 2 um L 0.35 um, 2^b of each for bit b, driven by inverters of regular devices, with the reason beside each device in the schematic; C2's switches are 2^b lvt NMOS of the same size to vss. The release run on commit 3f1913b reads the least ratio of a unit's reactance at 500 kHz to its on-switch's resistance over the swing at 70.3 (ss_cold, at 0.9 V) and at least 88.7 at the crossings (ss_rc_low), against 10.
     - own row trim_switch_margin at every corner and crossing (trim bench); trim_peaking at every corner (at most 0.0024 dB)
   * - P4
     - A crossing-spread row over the tone's range would miss at once (37% at ss_cold), and a lower network impedance does not move it.
     - high
     - The row ugf_spread_tone landed with the mend of M2, in the same change.
     - own row ugf_spread_tone at every corner, 23.1% at most (ss_hot) in the release run of the margin over mismatch, 22.8% on commit 3f1913b
   * - P5
     - A network cutoff row run behind an ideal follower judges a circuit that does not exist.
     - medium
     - The network is drawn (``layout/dorail_network.tcl``) and has its own configuration, whose bench ``network`` runs the extracted network at the default code around an op-amp that the deck builds from the op-amp's leaf netlists, from the 1 kohm source into the ADC's 2 pF. Its release run on commit 3f1913b reads 376.8 kHz (ss_hot) to 678.2 kHz (ff_cold), 501.2 kHz at tt, and SIGNOFF PASS.
     - locked row network_cutoff at every corner (``signoff/dorail_network.toml``); every filter row of ``signoff/dorail.toml``, which runs the extracted network

5 Review after the margin over mismatch
=======================================

The review of the landed margin over mismatch found R1 to R4 from a clean-clone CI run, a 200-sample thd run at ss_cold and the kit's mismatch, and its reading of the plan's next step gave Q1 to Q5. The table below keeps each finding. Figures of the fixes come from the release run ``signoff run signoff/dorail.toml --release`` of 2026-12-25 on a clean clone of commit db5bbf9 (extracted input stage and network, other cells schematic, model figures marked as such) and from ``make crossings`` on the same clone, unless the text names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The model's worst THD of 200 draws at ss_cold was 3 dB worse than the transistors' worst of 200 samples (-51.25 against -54.35 dBc), because it split three 30-sample offset sigmas of one tt run into pair and mirror terms and used them at every corner.
     - high
     - The model takes each matched pair's step from 300 mismatch copies of the kit at the corner of its run, with sizes from the schematic netlists (``model/README.md`` section 4). At ss_cold the model reads a mean of -60.88 dBc, a sigma of 1.44 dB and a worst of -55.27 dBc over 200 draws, against -60.88 dBc, 1.24 dB and -56.02 dBc for the 200 transistor samples of the same run; on two other sizings the means agree within 0.03 dB and the worst within 0.7 to 1.1 dB. The row model_thd_mismatch_worst is met at every corner (-55.27 dBc at ss_cold to -58.44 dBc at ff_hot).
     - model_thd_mismatch_worst and model_thd_mismatch_sigma at every corner; the reported rows model_step_pair_n, model_step_pair_p, model_step_mirror_bottom, model_step_mirror_top and model_split; the comparison table of ``model/README.md`` section 4
   * - R2
     - The transistors' own tail missed at ss_cold: one of 200 samples at -54.35 dBc with the extracted input stage. With the N pair at W 21 L 2.1 um the 200 samples read -55.74 dBc at worst (``signoff sim signoff/dorail.toml thd --corner ss_cold --samples 200`` on commit a19894b), short of the aim of 1.5 dB below the limit.
     - medium
     - The bottom mirror M35 M36 at twice its gate area with its W/L kept (W 136 L 0.7 um), with the reason in the schematic's texts. The 200 samples read -62.08 to -56.02 dBc, which meets the limit by 1.0 dB but not the aim of 1.5 dB: the top mirror at twice its area as well reached -56.90 dBc but left 50.1 deg of phase margin at the crossing ss_rc_low, and a longer nulling resistor or a larger N pair paid for the tail with that margin or with ugf_spread_tone (records thd_mismatch_tail A to C). Phase margin stays at 66.6 deg or more at the corners and 56.3 deg at ss_rc_low, ugf_spread_tone at 22.5% or less, summing_margin at 56.2 mV or more. The summing stage is not drawn yet, so no layout changed.
     - own row thd_mismatch_tail, 200 samples at ss_cold; thd_mismatch at every corner (-58.97 dBc at worst, ss_hot); ``make crossings`` (phase margin at ss_rc_low); with every cell extracted (section 6) the 200 samples read -56.68 dBc at worst, past the aim, on draws that the extracted netlists order otherwise
   * - R3
     - The release run failed, as no circuit fault moved a figure of the model: the long P pair leaves model_thd at -56.69 dBc at ss_cold, under its limit.
     - high
     - The fault n_pair_finger_width types the N pair's and its replicas' finger width, 3.5 um, as the total width at nf 6, in the schematic and the layout script alike. The model's worst of 200 draws goes from -55.27 dBc to -44.69 dBc at ss_cold (from -55.64 to -48.04 dBc at tt), 10.6 dB past the clean figure. The entry p_pair_long_model stays as a listed miss.
     - fault n_pair_finger_width, caught by model_thd_mismatch_worst at four corners; pending row of p_pair_long_model
   * - R4
     - Sample k of one bench and sample k of another draw different mismatch when their decks hold other devices or another order.
     - low
     - Samples are compared only within one deck: the model is set beside the 200 samples of the thd bench as a distribution, not sample by sample, and the tail's trials each ran the same thd deck.
     - the toolchain notes; ``model/README.md`` section 4
   * - Q1
     - The P pair at W 280 L 0.5 um falls in the 0.5 to 1 um bin, whose mismatch slope is no better and whose oxide-thickness term is larger, and its W/L raises the P pair's gm at S/2.
     - high
     - The P pair and M16 stay at W 140 L 1 um. The model's copies give the P pair's step at 1.17 to 1.21 mV over the five corners.
     - model_step_pair_p at every corner; gm_variation
   * - Q2
     - A model share found by subtracting the pairs' kit figure from a 30-sample sigma is ill-conditioned, a mirror's share added as a constant makes no harmonic, and a threshold-only formula misses the other mismatch terms.
     - high
     - Each share comes from copies of the device at its own operating point, with every mismatch term of the kit, and each mirror's share enters as its gm over common mode times its step, referred through the input gm. Nothing is subtracted. At ss_cold the bottom mirror's share falls from 1.19 mV at VDD/2 - 0.6 V to 0.55 mV at VDD/2 + 0.6 V and the top mirror's rises from 0.57 to 1.41 mV.
     - model bench at every corner; ``tests/test_model.py`` (mirror term, copies, copy points)
   * - Q3
     - A wider N pair at the same length raises its end gm more than its replica gm and breaks gm variation.
     - high
     - The N pair was grown at constant W/L (W 21 L 2.1 um) in the trim issue, and this change leaves it. gm_variation reads 11.58% (tt) to 16.38% (ss_hot), input_pair_margin 0.140 V or more. A further doubling at the same W/L (W 30 L 3 um) cost 2.8 deg of phase margin at ss_rc_low (record thd_mismatch_tail C) and was not kept.
     - gm_variation and input_pair_margin at every corner; input_gm_variation of ``signoff/dorail_input.toml``
   * - Q4
     - The summing mirrors hold as large a share of the step as the pairs, so growing the N pair alone gains little.
     - high
     - The model's copies gave the shares at ss_cold (gate-referred N 1.20 mV, P 1.21 mV, bottom mirror 0.70 mV, top mirror 0.88 mV before the change), and the bottom mirror's step was cut to 0.48 mV at twice its area. The top mirror's pole sits nearest the crossing at ss_rc_low, so its area is bought with that crossing's phase margin: at twice its area the margin fell to 50.1 deg, at 1.17 times to 54.96 deg, and the top mirror keeps W 192 L 0.5 um. A first trial with the bottom mirror at W 96 L 1 um gave a summing margin of 43.8 mV at ff_cold (``doc/failures.md``).
     - thd_mismatch_tail; summing_margin, phase_margin and ugf_spread_tone at every corner; ``make crossings``; records thd_mismatch_tail A to C
   * - Q5
     - A half-length N pair moves the model's worst only by about 0.9 dB, which a clean design with margin would not show.
     - medium
     - The fault was chosen by its computed effect: the model with the N pair's step scaled by sqrt(6) gave a worst of -50.82 dBc at ss_cold, and the patched design's own model run in the release run -44.69 dBc, both printed here against the clean -55.27 dBc (the first figure on the sizing of commit 9a42244, clean -55.77 dBc).
     - fault n_pair_finger_width

6 Review of the drawn op-amp
============================

Drawing the summing stage, the class-AB stage and the bias network, and running every row with every leaf cell extracted, met the cases below. Figures come from the run of ``.ci/run`` on a clean clone of commit 674308d of 2026-12-25 unless the text names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The lvt stacks that set the output quiescent current sat in the bias network, drawn in another cell, so they could not match M39 M43 M44 M40 whose currents they set.
     - medium
     - The stacks MB12 MB13 MB15 MB16, their sources MB14 MB17 and their power-down switches moved into ``dorail_classab``, which takes a 10 uA reference (port iab, sunk by MB30 in the bias network) through its own mirror MB31 MB32 MB33. The layout spreads MB12's units among M39's and MB15's among M40's. On the schematics every row held at the five corners before anything was drawn (``signoff run signoff/dorail.toml --only spec`` on commit 73c2654, 36 of 37 rows, ugf_spread open as before); the quiescent current rose from 276.2 to 297.0 uA.
     - iq at tt; headroom (row pbias_ab, 0.267 V at ss_cold); loop at every corner; LVS and classab_phase_margin of ``signoff/dorail_classab.toml``
   * - D2
     - The headroom bench read ``@m`` probes of M31 to M42C, which would void every headroom row once the summing stage is extracted (the case L5 again).
     - high
     - Copies of M31 to M42C of the schematic's type and size, driven from the labelled nets of the extracted stage, as the input stage's copies are. On the schematic all 28 printed figures at ss_cold were the same before and after.
     - headroom at every corner with the summing stage extracted (rows summing_margin, 55.7 mV at ss_cold, and floating_source_margin, 0.114 V at ff_cold)
   * - D3
     - The headroom copies of M1 and M2 had kept the N pair's old size (W 15 L 1.5 um), so input_pair_margin read 0.621 V at ss_cold for a device no longer drawn.
     - medium
     - The copies take the drawn size, W 21 L 2.1 um; the figure reads 0.612 V at ss_cold.
     - headroom at every corner (row input_pair_margin)
   * - D4
     - With every cell extracted the phase margin at the crossing ss_rc_low fell to 54.35 deg (commit fd3990e), under the specification's 55 deg, mostly from the fold nodes' capacitance inside the summing stage's devices. A longer RZ, larger Miller capacitors or narrower cascodes each gave the phase back at the cost of ugf_spread_tone at ss_cold, the crossing at ff_rc_high or summing_margin.
     - high
     - MB17 at W 86 um, so the nbias_ab stack and M40 carry 7.5% more current and the output pole rises: 56.71 deg at ss_rc_low, the crossing 12.34 MHz at ff_rc_high and ugf_spread_tone 23.24% at ss_hot at worst over the corners and crossings. The trials are kept in ``doc/failures.md``.
     - loop at every corner (rows phase_margin, unity_gain_frequency, ugf_spread_tone); the loop bench at the eight crossings
   * - D5
     - Moving seven devices out of the bias network, which stands ahead of the input stage in the netlist, made every mismatch sample draw other numbers for the input stage: the 30-sample offset sigma at VDD/2 read 2.30 mV against 1.86 mV at tt with the input stage unchanged.
     - low
     - None needed. With tied-off dummies of the moved devices in their old places, the same bench read 2.07, 1.86 and 2.41 mV at tt (``signoff sim signoff/dorail.toml offset --corner tt`` on a copy of commit 73c2654), the figures before the move.
     - offset at every corner; the toolchain notes on draw order
   * - D6
     - The extracted netlists hold each finger as its own device, so a thd run at ss_cold took 19.7 s against 3.4 s with the op-amp's cells as schematics, ``make filter`` ran the thd bench's 200 mismatch samples at tt, and ``.ci/run`` took 2030 s on commit e2fabb5, over its aim of 30 minutes.
     - medium
     - ``make filter`` runs its benches at nominal matching, the swing bench sweeps in 20 mV steps (its figure lies at the sweep's ends and did not change), the thd deck factors with KLU (the same THD to 1e-4 dB in eight samples), and ``.ci/run`` runs the configurations at once.
     - ``.ci/run`` on a clean clone with an empty HOME (1557 s on commit 674308d)

7 Review after every leaf cell was drawn
========================================

The findings V1 to V4 came from the clean-clone CI run of commit 0932adb, from decks run apart from the project on the same clone and from the kit's Magic technology file. V5 came from a check of the loop benches against the follower's own loop. S1 to S3 came from a review of the plan's section on the wide channel and the fully differential version, worked by hand and with a nodal model. Figures below come from the runs that each line names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The filter's distortion grows with the tone's frequency, because the op-amp's input capacitance (84 to 386 fF over common mode) works against the network: at 1.2 Vpp the model gives -51.0 dBc at 100 kHz (tt) and -49.4 dBc (ss_cold), and a sum product of two tones at 380 kHz reads -46.9 dBc at ss_cold.
     - medium
     - The fully differential version holds the op-amp's inputs at a fixed common mode. The single-ended filter's distortion at 100 kHz is reported on the datasheet.
     - model_thd_100khz (reported) of ``signoff/dorail.toml``; the fully differential version's THD at 100 kHz, not yet built
   * - V2
     - The loop is sized for the ADC's 2 pF. With 20 kohm and a larger load the phase margin at tt falls under 55 deg near 5 pF, so a charge-reservoir capacitor at the ADC input would lose the loop.
     - medium
     - The datasheet gives the phase margin against load capacitance from 1 to 20 pF at tt and at the worst corner, and the largest load that keeps 55 deg: 6.34 pF at tt, 3.82 pF at ff_cold, the worst of the five corners, and 2.02 pF at the crossing ss_rc_low with an ideal load (runs of ``make load-margin`` on commit ddbe9e7, extracted leaf layouts, the follower's loop taken at inn).
     - ``make load-margin`` (datasheet section "Phase margin against load")
   * - V3
     - Magic's technology file counts metal 4 over metal 3 across each MIM's area beside the device, though the top plate screens the bottom plate, so the extraction of ``dorail_classab`` adds about 5% to CC, CM1 and CM2.
     - low
     - The extraction stays as Magic gives it. The README's section on extraction gives what it adds to each capacitor, 4.4% at typical capacitance (43.1 fF beside CC's 982.5 fF), and what that does to the crossing and the margin, from each MIM extracted alone. The pending row classab_mim_coupling_read is answered and removed.
     - ``make mim-alone``; README section "Extraction of the op-amp"
   * - V4
     - gm variation at the skew crossings is closer to its limit than at the five corners: 17.17% at fs, 1.62 V, 105 C, against 16.17% at ss_hot.
     - low
     - None now; the stretch aim of 10% stands as a stretch row.
     - gm_variation at every corner; ``make crossings`` (``doc/crossings.md``)
   * - V5
     - The loop benches drove inp with inn held, missing the mirror path and inn's load on out: 49.8 deg at ff_cold.
     - high
     - Double injection at inn; M39 at L 0.7 um, output ratios raised, CM1 and CM2 10% larger.
     - phase_margin, opamp_phase_margin
   * - V6
     - Cutoff and trim rows hold at input VDD/2 only; at VDD - 0.1 V the found code gives 461.0 kHz at ff_hot.
     - low
     - None, no row missed; datasheet names the input's level.
     - filter bench, input moved, extracted, cb09b4b, outside CI
   * - S1
     - The fully differential summing stage has no mirror to absorb the common-mode part of the fold currents. With a source moved from 0.9 V to 0.1 V the inputs cross the lower knee, each branch's fold current shifts by about 27.5 uA, the output common mode moves by about 70 mV against a 10 mV row, and the class-AB control's current halves the output pole.
     - high
     - The first cut takes sources within 0.15 V of ``vcm``, with rows for the output common mode and the output devices' quiescent current at both ends of that range; the whole range needs the pairs' common-mode fold current kept out of the branches, a later step.
     - first-cut rows of ``signoff/dorail_fd.toml``, not yet built
   * - S2
     - The CMFB's sense resistors, about 50 fF each with a sense pair of about 60 fF, put a pole near 7 MHz below the common-mode loop's crossing of 8 MHz or more, which alone takes about 49 deg.
     - high
     - Each sense resistor bypassed by a MIM of about four times the sense node's capacitance, counted in the differential loop's output pole, and the common-mode loop's margin measured at both ends of the input range.
     - common-mode loop margin row of ``signoff/dorail_fd.toml``, not yet built
   * - S3
     - The code found in the 500 kHz mode puts the wide cutoff 2.1 to 3.6% below twice the 500 kHz one, 952 to 966 kHz at ss_cold, because the op-amp's input capacitance and the held units' bottom plates do not halve with the network.
     - medium
     - The trim search finds a code in each mode and the controller keeps both; the wide cutoff is judged at its own code, and the held code's cutoff is reported.
     - cutoff_wide_trimmed of the wide-channel mode, not yet built
