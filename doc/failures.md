# dorail design failures

Each note below is a design failure met while the design was brought up, first at the typical corner and then at the five corners, and then while margin over mismatch was added, with its cause and the fix that went in, or the attempts made where no fix was found. Figures come from runs of `signoff sim signoff/dorail.toml BENCH --corner tt` unless a note names another corner or run. Up to the note on the zener loop at ff_hot every cell is its schematic; after it `dorail_input` is its netlist extracted from the drawn layout, as each note says.

## 1 gm overlap bump of 40%

The gm bench read a 40% rise where both pairs conduct, with a replica fraction of 3/13 and the P pair at L = 0.5 um. Channel-length modulation of the short P devices let the tail-to-tail voltage drift, so the zener clamped late and both pairs carried more than 2 I_r. The P pair went to L = 1 um and the replica was set to 2 units of the tail array.

## 2 Knee bumps from unequal pair ends

With the pair ends unequal, the gm curve showed one step at each knee. A scan of P width, N length and tail current matched the lone-pair gm at both ends, giving the P pair W = 140 um, L = 1 um, the N pair L = 1.5 um and a tail of 11 units.

## 3 Unity-gain frequency of 6.4 MHz at common mode 0.1 V

The loop bench read 6.4 MHz at the low end. The bottom cascoded mirror entered the triode region when the P pair folded its whole tail current into it, which cut the second-stage gain. MB11 went to W = 1 um, L = 6 um to lower the cascode bias, M35 and M36 to W = 64 um, M31 and M32 to W = 192 um, and the output devices were widened.

## 4 Gain plateau from the Miller zero

With a 3 kohm nulling resistor the left-half-plane zero fell below the unity-gain frequency and the open-loop gain flattened before crossing. The res_high_po nulling resistor was shortened to L = 4 um (about 1.7 kohm).

## 5 Output quiescent current spread of 138 to 163 uA

The class-AB output current moved with common mode because the lvt bias stacks ran at a current density unlike the output devices and their drains saw different V_DS. The stack ratio was set to 1/5 of the output devices so the translinear loops cancel.

## 6 Zener regulation loop unstable

The zener_loop bench read a phase margin of -33 deg with the loop crossing at 95 MHz. The inverter output `zout` carried only about 60 fF, while the tail nodes put two poles near 60 MHz. A 1.6 pF cap_mim_m3_1 (W = L = 28 um) from `zout` to vss now makes the dominant pole, giving 74 deg at 11.2 MHz. The same capacitor to the low tail gave less margin (45 deg against 60 deg at W = L = 22 um) and was not kept.

## 7 Cutoff of 527.5 kHz

The filter bench read 527.5 kHz against the 500 kHz target. The first-cut network was sized from the nominal values of the plan, and in the kit's typical models the product of resistance and capacitance, with the op-amp input included, came out about 5.5% short. Both capacitors were scaled up by 5.5% (C1 W = L = 64.7 um, C2 W = L = 44.2 um), which gave 499.8 kHz.

## 8 Zener loop open at ff_hot

The zener_loop bench at ff_hot read a loop gain at 1 kHz of 7.2 dB at VDD/2, so the common-mode window where the loop regulates was empty. The shunt M21 is a standard nfet with body effect; at W = 10 um its V_GS near 0.71 V put `zout` at about 1.145 V while `ptail` sat at 1.229 V, because the lvt zener voltage falls hot and fast (0.79 V) and M21's V_GS does not. The inverter's PMOS M16 then had 84 mV of V_SD and ran in triode. Attempts, schematic, zener_loop bench: W = 40 um, nf = 8 gave 19.0 dB at ff_hot and 11.6 dB at the fs_hot crossing; W = 80 um, nf = 16 gave 23.0 dB and a phase margin of 68.1 deg over the window 0.475 V to 1.775 V at ff_hot, and 16.95 dB over 0.525 V to 1.65 V at fs_hot, and was kept.

## 9 Crossing spread of 40 to 121% over common mode

With the summing mirrors resized for finding L3, the loop bench read ugf_spread of 72.1% at tt (22.7 MHz at common mode 1.7 V against 39.0 MHz at 0.525 V), 40.0% at ss_cold, 87.7% at ss_hot, 63.9% at ff_cold and 120.7% at ff_hot (17.6 MHz at 1.88 V against 38.9 MHz at 0.475 V), against the project's own limit of 25%; extracted input stage, other cells schematic. Between 0.3 V and VDD - 0.15 V the crossing at tt stays within 30.7 to 37.9 MHz (23.5%), so the mirror pole of L3 no longer moves it; the spread comes from the last 50 mV before either rail. There the output device that sources the 20 kohm load runs in triode (M39 at 1.7 V, tt: V_SD 0.100 V, g_ds 495 uS against 19 uS at 1.4 V), gp swings at 0.59 of the output against 0.05 at mid-range, and the Miller capacitor and the 1.3 pF gate of M39 draw that much more of the summing stage's current: the loop gain at 1 MHz falls by 3.5 dB, and the crossing with it.

Four attempts were made, each first read by an ngspice measure at eight common modes and then run again in full with the loop bench at tt on the same design (extracted input stage). Each has its own record, ugf_spread A to D under `doc/attempts/`, with the change, the run and the figures:

- A: M39 at L = 0.5 um and W = 75 um (a quarter of the gate area, same W/L): spread 70.0% at tt.
- B: A with both Miller capacitors doubled in area: spread 71.1% at tt with the crossing halved, so the end loss does not depend on the crossing's frequency.
- C: the Miller capacitance moved from gp to gn (CM1 8 um square, CM2 26.5 um square): spread 78.3% at tt and a phase margin of 47.8 deg.
- D: M39 and its class-AB bias copy MB12 both at L = 0.5 um: spread 47.6% at tt, 65.8% at ss_cold and 71.7% at ff_hot, and the summing cascode M34 in triode at ff_hot (-41.7 mV at common mode 0.1 V), so finding L2 returns.

The end loss is set by the source device's saturation voltage at 0.1 V from the rail, which a wider M39 would lower only by lowering its V_SG and with it the room of the cascode M34 (finding L2). The row is out of reach within the specification's load. The locked limits carry it with the four records, and it stays printed as unmet on the pending list with the design unchanged.

## 10 Phase margin of 53.3 deg at a crossing

The loop bench at the crossing of ss devices, 1.62 V, -40 C with resistors and capacitors low (run by `make crossings`, extracted input stage) read 53.34 deg at common mode 1.4 V, near the upper knee, against 55 deg; the crossing stays at 38.2 MHz or more there. A nulling resistor 25% longer (L = 5 um) gave 53.31 deg, so the resistor does not set it. No fix went in then. The gate tie of note 15 later raised the margin there to 58.2 deg.

## 11 Summing cascode in triode at a crossing

The headroom bench at the crossing of fs devices, 1.8 V, 105 C read 12.7 mV of V_DS - V_DSsat on the cascode M34 at common mode 0.1 V, against 50 mV. With the output near VSS the output device M39 runs at its least current, its V_SG falls hot, and gp rises toward M34's source. A narrower M39 (W = 120 um, its bias copy scaled) raised the margin to 32 mV on a copy of that run folder but widened the crossing's spread at tt to 80%, so it was not kept. The wider top mirror of note 18 later raised the margin there to 51.6 mV.

## 12 Output leakage in power-down at 105 C

The pd_output bench read up to 487 nA from the powered-down output at ff_hot (8.7 nA at ss_hot, 0.58 nA at tt). With pd high, gp is pulled to VDD and the lvt output PMOS M39 still conducts below threshold hot, so a floating output drifts to VDD. A series switch would cost output swing and a standard-Vt output device breaks the specification's device rule, so no fix went in; the datasheet states the leakage.

## 13 Offset sigma moved by the redraw of the schematics

After the leaf schematics were redrawn as circuits, with the same devices, sizes and connections (the sorted netlists unchanged), the release run of 2026-12-25 read offset_sigma_low_cm of 2.80 mV at tt against 1.89 mV before (2.54 against 2.13 mV at VDD/2, 3.09 against 3.04 mV at VDD - 0.1 V); extracted input stage, other cells schematic. The sign-off draws each sample's mismatch with a fixed seed, and the draws go to the devices in the order of the netlist, which follows the sheet. The offset bench at tt on the commit before the redraw gave 1.89 mV with its own netlists and 2.80 mV with the redrawn netlists copied in, so the order alone moves the figure. Thirty samples estimate a sigma to about 13% (one standard error), and this draw moved the offset at 0.1 V by more than three of those. The rows still hold their 4 mV limit, with less margin than the earlier run showed. No fix went into the design: the estimate, not the circuit, changed. The model's offsets were sized again on the final design of the margin over mismatch (note 19).

## 14 THD over mismatch at ss_cold

The thd tone met its limit at nominal matching only. Over 30 fixed-seed samples, `signoff sim signoff/dorail.toml thd --corner ss_cold --samples 30` read -55.61 to -52.97 dBc (extracted input stage, other cells schematic). The op-amp's input charge, whose capacitance swings from 58 fF at VDD/2 to 336 fF at the upper knee (tt), flowed through the network's 112.6 kohm. R1 and R2 were halved and C1 and C2 doubled in area, which keeps the cutoff and the Q and costs about 6150 um2 of MIM. The same run then read -61.28 to -55.23 dBc, and the release run of the final design, with the compensation and supply-rejection changes, -61.69 to -56.68 dBc. Input pairs of half the area would have cut the charge swing as well, but the model gave a worst of 30 draws of -54.49 dBc for them against -56.56 dBc for the lower impedance, because their offsets grow, so the network was changed.

## 15 Crossing rises at the top of the tone's range at ss_cold

The loop bench read a crossing spread of 40.0% over VDD/2 - 0.6 V to VDD/2 + 0.6 V at ss_cold (33.4 MHz at 0.7 V to 46.7 MHz at 1.4 V) while gm moved 14.6%, and 53.34 deg of phase margin at the crossing ss_rc_low. Above about 1 V only the N pair drives gp. M43 and M44 (gm of 69 and 249 uS at 1.41 V) cannot hold gn to gp at the crossing, where CM2 is about 2.9 kohm, so |v(gn)/v(gp)| at 40 MHz fell from 0.47 at VDD/2 to 0.31 near 1.1 V, and the crossing followed the gate that the current entered. A MIM capacitor CC from gp to gn now ties the gates at the crossing, so either pair drives CM1 + CM2. Making CM1 equal to CM2 instead gave 66% at ss_cold, because the low end then rose. With CC at 1.8 pF and CM1 and CM2 at 17 and 25 um square the spread over the tone's range read 12.8 to 22.2% at the five corners and the crossings (schematic cells, extracted input stage).

## 16 Crossing spread of 26.1% at ss_hot after the top mirror was widened

With the gate tie of note 15 and the wider top mirror of note 18 together, the loop bench at ss_hot read ugf_spread_tone of 26.1% (28.0 MHz at 0.5 V, the lower knee, against 22.1 MHz at 1.4 V, where the output device that sources the load nears triode), and the phase margin at the crossing ss_rc_low fell to 56.1 deg. A smaller tie lowered the spread at ss_hot and raised it at ss_cold: CC at 30, 26 and 22 um square gave 26.1, 25.1 and 23.9% at ss_hot and 14.2, 14.7 and 18.0% at ss_cold. CC went to 1.0 pF (22 um square), CM1 to 17.5 um and CM2 to 25.75 um square. The loop bench then read 23.1% at ss_hot, 19.0% at ss_cold, a lowest crossing of 13.65 MHz at ss_hot and 58.2 deg at ss_rc_low, between the runs of CC at 22 um with the former Miller capacitors (23.9%, 55.5 deg) and with 6% more Miller capacitance (22.3%, 60.8 deg, but 12.66 MHz at ff_rc_high).

## 17 Supply rejection of 46 dB

The psrr bench read 46.1 dB at 1 kHz at tt and 44.8 dB at ss_cold. Operating points at 1.8 V and 1.9 V at tt (schematic) showed M42 rising by 0.40 uA and M41 by 0.21 uA. Of M42's rise, 0.18 uA came through its bias branch MB2, MB3 and MB6, which M41 had no counterpart for, and 0.19 uA from M42's own output conductance at L = 2 um. The difference reached the input pairs. MB6 now copies MB5, so both halves copy MB4's branch, M42 has the cascode M42C on nbias_casc, and MB7 has a matching copy MB7C so that M42's current stays equal to M41's. The psrr bench read 76.0 to 79.0 dB at 1 kHz at the five corners (schematic cells, extracted input stage).

## 18 Summing cascode short of room at fs_hot

At the crossing fs_hot and common mode 0.1 V the fast output PMOS needs only 0.314 V of gate drive, and the triode replica MB28 held M32's V_SD at 0.206 V, which left M34 0.108 V against 0.095 V of V_DSsat (12.7 mV). M31 M32 went to 192/0.5 um for a lower V_DSsat at 50 uA, and MB28 to 3.2 um. The headroom bench read 51.6 mV at fs_hot and 56.3 to 70.5 mV at the five corners. The aim of 75 mV was not reached: wider cascodes reached it at the five corners but took the phase margin at ss_cold to 50.3 deg. The three attempts are kept as summing_margin A to C under `doc/attempts`. The wider mirror also raised offset_sigma_high_cm at tt from 3.09 to 3.60 mV over the same 30 seeds, under its 4 mV limit.

## 19 Model's worst THD over mismatch

The model bench's worst of 200 fixed-seed draws misses -55 dBc at every corner (-50.90 dBc at ss_cold and -52.22 dBc at tt with the network halved). Each draw's offset steps from that of one pair to that of the other as the tone crosses the knees, and the network does not move that step: a third of the impedance gave -51.11 dBc, and pairs of twice the length with a quarter of the impedance gave -49.29 dBc, because the offsets did not fall. The three attempts are kept as model_thd_mismatch_worst A to C under `doc/attempts`, and the row stands on the pending list. The model's offsets were sized again to the offset bench at tt on the final design (2.51, 2.69 and 3.60 mV), which gave -52.63 dBc at tt.

## 20 P-pair fault no longer caught by the model

With the network at half its impedance, the planted fault that draws the P pair twice as long left the model's THD at -59.07 dBc at tt and -56.10 dBc at ss_cold (model bench on a patched copy of that design), under the -55 dBc limit of model_thd, so the fault was no longer caught there; the release run of the final design reads -56.53 dBc at ss_cold. The design was not changed back. The same patch is caught by the new row thd_margin (-56.53 dBc against -58 dBc at ss_cold in the release run, transistors), and its entry at model_thd stays as a listed miss.

## 21 lvt NMOS switches without a model at 4 um

The first trim netlist drew each bit's NMOS switch as one device of W = 2^b um with 1 um fingers. The filter deck stopped at the switch of bit 2 with "Pclm = -0.108 is not positive" in the lvt NMOS bin of 3 to 5 um width at L 0.25 to 0.5 um. ngspice bins on the total width, and the same error came at L 0.42, 0.45, 0.5 and 0.6 um, while 1, 2, 8 and 16 um ran. Every lvt switch is now 2^b devices of W = 1 um (PMOS 2 um) in parallel, which is also how Magic extracts the fingers, so the schematic and the extracted netlist share one bin.

## 22 Model cutoff of 430 kHz with the trim

With the trim in the network the model bench at tt gave a cutoff of 430 kHz against 494.6 kHz on transistors, and its network read C2 as 10.87 pF and Cx as -3.5 pF. An off C2 unit's plate is held on out, so with out held at AC ground the model's network deck counted the off units (18 units at code 13) in C2, although the follower keeps their two plates together. The model's network now has a capacitance C3 from inp to out, which the follower bootstraps. A first split took C3 from the current into out with in and inp held, which also carries the switches' junction and overlap capacitance on out, so C2 read 7.68 pF against 7.87 pF from the unit count. C2 is now read with inp and out driven together, C3 as the difference with out held, and C1 and Cx from node x with out driven. The model bench at tt then read 494.9 kHz against 494.6 kHz on transistors.

## 23 thd_mismatch missed at ss_cold once the network grew

With the trim array in the network, the thd deck holds many more devices before the op-amp, so each of the 30 fixed seeds drew other mismatch for the op-amp. The release run of the trimmed network (`signoff run signoff/dorail.toml --release` on a clean clone of f28b1c2, extracted input stage and network) read -54.97 dBc in sample 15 at ss_cold (HD3 -58.6 dBc, HD2 -63.5 dBc, the rest in the odd harmonics above), against -55 dBc; the nominal tone gave -61.48 dBc. It is the tail of the offset step across the knees that the review found in 200 samples (-54.35 dBc once at ss_cold), now drawn into the 30. The N pair and its replicas M15 and M22 went from W 15 L 1.5 um (nf 4) to W 21 L 2.1 um (nf 6), twice the gate area at the same W/L, so gm at S/2 and at the replica current stays. With every cell as its schematic the same 30 seeds read -56.62 dBc at worst before and -59.04 dBc after (`signoff sim signoff/dorail.toml thd --corner ss_cold --schematic`), and gm_variation at ss_hot went from 16.49% to 16.02%. With the input stage redrawn and extracted, the worst of 30 at ss_cold reads -59.39 dBc and the nominal tone -62.06 dBc.

## 24 The thd tail within 0.8 dB of its limit at ss_cold

With the N pair at W 21 L 2.1 um, 200 samples of the thd tone at ss_cold (`signoff sim signoff/dorail.toml thd --corner ss_cold --samples 200` on commit a19894b, extracted input stage and network) read -55.74 dBc at worst (sample 121), mean -60.84 dBc and sigma 1.30 dB, against an aim of 1.5 dB below the -55 dBc limit. The model with each step taken from the kit's copies gave the shares at ss_cold: the N pair 1.20 mV and the P pair 1.21 mV gate-referred, the bottom mirror 0.70 mV and the top mirror 0.88 mV, each mirror's share growing with its current as the fold current adds to it. Set to zero one at a time, the N pair and the top mirror each took the model's THD sigma from 1.51 to 1.13 dB and the bottom mirror to 1.37 dB. Both mirrors went to twice their gate area at the same W/L (M31 M32 W 272 L 0.7 um, M35 M36 W 136 L 0.7 um), so V_DSsat stays and each mirror pole falls about by half. The same 200 samples then read -56.90 dBc at worst, mean -61.00 dBc, sigma 1.16 dB.

## 25 Bottom mirror at L 1 um short of fold margin

The first trial took M35 M36 to W 96 L 1 um, twice the area at half the W/L, with the top mirror at W 272 L 0.7 um. The 200 samples at ss_cold read -57.07 dBc at worst, but the headroom bench read summing_margin 43.8 mV at ff_cold at common mode 0.22 V, set by M36, whose V_DSsat rose with the lower W/L while its drain stays where the cascode bias holds it. The bottom mirror kept its W/L of 194 at L 0.7 um (W 136 um), which read 56.7 mV at ff_cold.

## 26 Model solution that did not settle

With the N pair at a sixth of its width (the fault n_pair_finger_width), the model bench at ss_cold stopped with "the filter solution did not settle in 100 iterations" at the 100 kHz and 200 kHz tones of its frequency sweep, so none of its rows was measured. The input charge there is steep enough that the plain fixed-point iteration overshoots. The iteration now halves its update whenever the output's step grows; the figures where it settled before are unchanged, and the faulty design's sweep settles (-41.8 dBc at 100 kHz at ss_cold).

## 27 Phase margin of 50 deg at the crossing ss_rc_low

With both summing mirrors at twice their area (note 24), `make crossings` on commit 9a42244 read a phase margin of 50.1 deg at ss_rc_low (ss devices, 1.62 V, -40 C, resistors and capacitors low), against 56.3 deg before and the specification's 55 deg; the five corners kept 60.5 deg or more. At that crossing the Miller capacitors are smallest and gm largest, so the crossing is highest (30.9 MHz), and the top mirror's pole, halved by its larger devices, sits about twice above it. The bottom mirror's pole is far higher, and at twice its area it costs no phase there (56.3 deg). A longer nulling resistor gave the phase back but spread the crossing over the tone's range past 25% at ss_hot, a top mirror at 1.17 times its area already left 54.96 deg, and a narrower M42C on the top mirror's input node gave back only 0.2 deg (records thd_mismatch_tail A to C under `doc/attempts`). The top mirror went back to W 192 L 0.5 um, and the bottom mirror stays at W 136 L 0.7 um. The 200 samples at ss_cold then read -56.02 dBc at worst (sample 121), mean -60.88 dBc, sigma 1.24 dB, which meets thd_mismatch_tail by 1.0 dB but not the aim of 1.5 dB.

## 28 Headroom copies of the N pair left at their old size

The headroom bench reads the V_DSsat of M1 and M2 from copies of the kit device biased at their nets, because the extracted input stage renumbers its devices. When the N pair went to W 21 L 2.1 um (note 23) the copies stayed at W 15 L 1.5 um (nf 4), so input_pair_margin came from a device that was no longer drawn: 0.621 V at ss_cold against 0.612 V with copies of the drawn size (`signoff sim signoff/dorail.toml headroom --corner ss_cold`). The copies now have the schematic's size, and the other corners moved by 0.1 mV or less.

## 29 Phase margin of 54.3 deg at the crossing ss_rc_low with the op-amp extracted

With every leaf cell extracted, the loop bench at the crossing ss_rc_low (ss devices, 1.62 V, -40 C, resistors and capacitors low) read a phase margin of 54.35 deg against the specification's 55 deg (`signoff sim crossings/dorail_crossings.toml loop --corner ss_rc_low` on commit fd3990e), where the schematics had read 56.34 deg. The summing stage's extraction takes about 1.8 deg, most of it on the fold nodes nfold_p and nfold_m, whose capacitance sits mostly inside the kit devices (the cascodes' gate-source capacitance and the drain stripes beside their sources), and the class-AB stage's about 0.2 deg. The five corners kept 65.3 deg or more. Each lever trades the crossing's margin against another thin figure, as the same bench at the named crossings and corners showed on working copies of fd3990e:

| change | phase margin, ss_rc_low | ugf_spread_tone, ss_cold / ss_hot | crossing, ff_rc_high | other |
|---|---|---|---|---|
| none | 54.35 deg | 24.31% / 21.88% | 12.56 MHz | |
| RZ L 4.5 um | 55.48 deg | 25.67% / 23.99% | 12.66 MHz | |
| CM1 CM2 3% larger (sides 17.75 and 26.1 um), RZ L 4.25 um | 56.27 deg | not run / 22.61% | not run | crossing at ss_hot 12.87 MHz |
| CM1 CM2 6% larger (sides 18 and 26.5 um) | 57.07 deg | not run / 21.30% | not run | crossing at ss_hot 12.55 MHz |
| cascodes M33 M34 at W 64 um, MB9 at W 16 um | 55.47 deg | 22.97% / 22.86% | 12.48 MHz | summing_margin 49.8 mV at ss_cold |
| MB31 at W 76 um (5% more class-AB bias) | 56.66 deg | 21.58% / 24.38% | 12.36 MHz | |
| MB32 at W 88 um (10% more current in the pbias_ab stack) | 55.68 deg | 21.46% / 24.92% | 12.46 MHz | |
| MB17 at W 88 um (10% more current in the nbias_ab stack) | 57.39 deg | 21.81% / 23.73% | 12.26 MHz | |
| MB17 at W 86 um | 56.71 deg | 22.44% / 23.24% | 12.34 MHz | |

More current in the nbias_ab stack raises M40's quiescent current and the output pole, and costs the crossing over the tone's range least. MB17 went to W 86 um (a unit of 43 um in the layout). The loop bench then met every row at the five corners and at the eight crossings (least phase margin 56.71 deg at ss_rc_low, least crossing 12.34 MHz at ff_rc_high, largest ugf_spread_tone 23.24% at ss_hot), and quiescent_current read 301.6 uA at tt.

## 30 Fold nodes loaded by the kit devices' full-metal stripes

The first summing layout drew every source and drain stripe of the kit's devices in full metal 1, which coupled each drain stripe to the source stripes beside it and put about 62 fF on each fold node; the summing stage's own bench lost 2.5 deg of phase margin at tt against the schematic. Metal 1 now covers only the lowest contacts of each stripe (the generator's via coverage), and local interconnect carries the few microamps of each finger. Wider track and bus pitches gained only 0.03 deg after that, since the rest of the fold nodes' capacitance sits inside the devices.

## 31 Layout rules met while drawing the op-amp

Magic's rules found LU.3 in the top mirror and top cascode rows of the summing stage and in the middle of the M39 row of the class-AB stage, more than 15 um from an n-well tap; each of those rows now has a row of well taps above its gate contacts. In the class-AB stage the metal 3 bridge between the mill plates spanned only CM1's width, so CM2's plate faced CM1's at 1.0 um against the MIM spacing rule (capm.2b), and the gap is now 1.3 um. The via stack on RZ's mill end broke metal 4's minimum area and now stops at metal 3. RZ was first drawn 3.84 um long, on the reading that Magic adds the contact heads, and LVS read L 3.84 against 4 um; it is drawn 4 um long.

## 32 A dead filter that settled from a supply ramp

The first bias_startup deck took a dead op-amp for a started one: with pd held high the output followed the input through C1 to within 15.7 mV, and the supply current matched an operating point that was powered down as well, so the deck printed a settling time of 3.2 us. The deck now also requires that the bias network sinks the 10 uA reference within 10%. The same deck had left vdd out of its saved vectors, so the ramps were set from an empty operating-point value and the current check failed on a live filter; vdd is saved.

## 33 Bias lines of the op-amp too close to the zener capacitor's contact

In the first `dorail_opamp` the lines nbias_casc and nbias_fcs crossed the input stage in metal 4 at 57.1 and 58.3 um, 0.17 um from the top of the zener capacitor's metal 4 contact at 56.635 um, against metal 4 spacing. They moved up by 0.1 um, to 57.2 and 58.4 um, and DRC was clean.

## 34 Rails over the class-AB stage's Miller capacitors

The op-amp's metal 5 rails first ran the whole row, over CM2 (vss rail) and CC (vdd rail), and the extraction gave the wires between cells 32.4 fF on gn and 24.1 fF on gp against the plan's 20 fF, most of it from the rail to the capacitors' metal 4 plates. The rails now stop 2 um past the class-AB stage's supply columns, and the filter's vdd goes on to the right edge through a 1.6 um link along the rail's top edge, clear of CC and its straps; gp and gn fell to 14.0 and 12.8 fF.

## 35 Fold nets over the plan's 10 fF

With the summing stage placed as drawn, its fold columns stand at its far side, and the N fold nets ran 170 um from the input stage and the P fold nets 121 um, with 17.4 to 22.0 fF of wire capacitance each. A wider channel with the legs spread gave 17.6 to 19.6 fF. The summing stage is now placed mirrored, so its fold columns face the input stage, and the four nets read 10.9 to 17.8 fF. The N fold nets still climb 70 um to the summing stage's fold inputs, and Magic's fringe term for metal 3 and 4 is about 75 aF per um of line, so they cannot come under 10 fF without moving those ports inside the summing cell (records opamp_fold_wires A to C under `doc/attempts`).

## 36 The trim and model benches lost the thd deck's lines

The thd deck was split into `benches/macro_thd.sp`, which the macro's configuration runs on the extracted macro, and `benches/thd.sp`, which includes the filter built from its leaves and then that body. signoff inlines the body, but the trim and model benches write their own decks from `thd.sp` by editing its lines, and in the first clean-clone CI run after the split (commit 64048be) the trim bench stopped with "thd.sp no longer holds the line '.include $ROOT/benches/default_code.sp'" and the model's THD deck could not read $ROOT. Both now inline the body first (`inline_body` in `benches/measure.py`), and at tt they read the figures of before: cutoff_trimmed 500.12 kHz, thd_trimmed -65.20 dBc, model_thd -64.71 dBc.

## 37 Load-margin deck out of memory

The first load-margin run at tt was stopped at about 11.6 GB, because ngspice kept every one of its 715 AC sweeps of the extracted netlist in memory. The deck now saves only out and inp and drops each sweep once it is written, and a run stays near 290 MB with the same figures.

## 38 The loop bench measured another loop

The loop benches closed the follower for DC through 1 MH, held inn at AC ground through 1 F and drove inp, so they read the op-amp's gain from inp with inn still. The inn devices M2 and M4 feed the diode sides of the summing mirrors, and near the crossing the tails are held by their own capacitance, so in the follower each input drives its own side and the whole loop passes through the mirror poles; the input stage's 0.48 pF on out was left out too. With the loop broken where out meets inn and taken by double injection (commit 08a0d31), the phase margin with every leaf extracted read 50.87 deg at ff_cold (common mode 1.5 V) against 67.31 deg before, and 49.79 deg on the drawn op-amp.

Trials ran `signoff sim signoff/dorail.toml loop iq headroom thd --schematic` at the five corners and the loop at the crossings on copies of the design. On the schematics the unchanged op-amp read 54.84 deg at ff_cold and 45.54 deg at ss_rc_low, and its crossing spread over the tone's range by 25.2% at ss_cold. The output PMOS M39 at L 1 um put most of gp's capacitance on the output pole. A larger nulling resistor or gate tie did not help. M39 at L 0.5 um with its copy MB12 beside it and the stacks MB14 and MB17 at 1.5 times their current gave 70.56 deg at ff_cold, but the translinear loop multiplies M39's current by 2.25 that way, and the quiescent current read 392.5 uA at tt with the crossing's spread over the tone's range at 30.7% at ss_hot.

The fix keeps the stacks' 10 uA and raises the ratios of the output devices to their copies, M39 to MB12 at 7.5 and M40 to MB15 at 6.67 (M40 80/0.5 um over MB15 at 12/0.5 um), and CM1 and CM2 grow by 10% in area. With M39 at 75/0.5 um and no other change the schematics read 57.43 deg at ss_rc_low, and with the capacitors grown 62.50 deg. CM1 alone grown by 20% spread the crossing over the tone's range by 27.6% at ss_hot. Wider M39 fingers raise the crossing near the upper rail at ss_hot and spread it over the tone's range at ff_cold, and narrower ones do the reverse.

M39 at 82.5/0.5 um went through every configuration (commit ea80800) with 66.90 deg at ff_cold and 58.48 deg at the crossing ss_rc_low, but the crossings then read 15.7 mV of margin on the summing cascode M34 at common mode 0.1 V at fs devices, 1.8 V, 105 C, and 49.4 mV at ff devices, 1.62 V, 105 C, against 50 mV. At the output's low end M39 runs at its least current, and the shorter channel lowered its V_SG, so gp rose toward M34's source (design review L2). M39 is now 115.5/0.7 um and MB12 15.4/0.7 um, in units of 7.7 um. On the schematics that gives 60.2 mV at fs_hot and 62.2 mV at the other two, and 60.3 deg at ss_rc_low, and with every cell extracted the crossings read 58.4 mV at fs_hot and 56.25 deg at ss_rc_low (55.24 deg on the drawn op-amp, `make wires`); L 0.6 um gave 44.2 mV at fs_hot, and L 0.6 um at W/L 137.5 met the margin but left the crossing at ss_hot 12.96 MHz on the schematics. A nulling resistor of L 5 um added 2.2 deg at ss_rc_low in a plain ngspice follower deck on the extracted netlists with the class-AB sizes edited in, but spread the crossing over the tone's range beyond 25% at ss_hot and ss_cold.

## 39 Load-margin runs past the time-out

With the loop taken by double injection, each load and common mode costs two AC sweeps, and the six runs of `make -j6 load-margin` at 25 mV steps stopped at signoff's 30-minute time-out on a shared machine, with about 460 of their 803 sweeps written at tt. The deck now steps the common mode every 50 mV, and its bench in `datasheet/dorail_load_margin.toml` allows 120 minutes; the six runs on commit ddbe9e7 then finished in about 50 minutes each.
