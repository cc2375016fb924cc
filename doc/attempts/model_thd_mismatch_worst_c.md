# model_thd_mismatch_worst, attempt C: input pairs at twice their length

The model sets the worst draws of attempts A and B on the step between the N pair's and the P pair's offsets across the knees. Split by the gm shares at common mode 0.1 V, VDD/2 and VDD - 0.1 V, the 30-sample offset run at tt gives 2.35 mV for the N pair, 1.95 mV for the P pair and 2.01 mV for the mirrors. This attempt doubles the gate area of both pairs to lower their offsets, and lowers the network's impedance to a quarter so that the larger input charge does not raise the nominal THD.

## 1 Change

Starting from the design of commit 301cc41, the N pair M1 M2 and its zener replicas M22 M15 went from L = 1.5 um to 3 um, and the P pair M3 M4 and its replica M16 from L = 1 um to 2 um, with widths and fingers kept, in the input-stage schematic and in its layout script alike (the dummies DN DP too), so the translinear loop still matches. The network went to a quarter of its former impedance: R1 at L = 39.05 um, R2 at 42.1 um, C1 at 129.5 um square (33.6 pF) and C2 at 88.6 um square (15.8 pF).

## 2 Runs

The change was made in a separate copy of the project and built with `make netlist layout`. `signoff sim signoff/dorail.toml offset --corner tt --samples 30` gave the offsets for the model, which were set in the copy's model before `signoff sim signoff/dorail.toml model --corner ss_cold`. `signoff sim signoff/dorail.toml thd --corner ss_cold --samples 30` gave the transistor figures. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics.

## 3 Figures

The table below sets the attempt against attempt A.

| figure | attempt A | attempt C |
|---|---|---|
| offset sigma at 0.1 V, VDD/2, VDD - 0.1 V, tt | 2.80, 2.54, 3.09 mV | 3.32, 3.06, 3.61 mV |
| model THD at nominal matching, ss_cold | -61.60 dBc | -61.48 dBc |
| model worst of 200 draws, ss_cold | -50.90 dBc | -49.29 dBc |
| transistor THD at nominal matching, ss_cold | -61.17 dBc | -60.85 dBc |
| transistor THD, 30 samples, ss_cold | -61.28 to -55.23 dBc | -61.34 to -56.45 dBc |
| output noise, model, ss_cold | 72.30 uVrms | 85.13 uVrms |

The offsets rose instead of falling. A likely cause is that the longer devices run at a lower gm for the same current, so the mirrors' offsets, referred to the input, grow more than the pairs' own fall. The gm bench was not run on this attempt. The worst model draw is 1.6 dB worse than in attempt A and the noise is higher. The row is missed by 5.7 dB at ss_cold.

## 4 Outcome

The best figure of the three attempts is -51.11 dBc at ss_cold (attempt B). The design keeps attempt A, 0.2 dB worse at -50.90 dBc for half the added MIM. From the model, pair offsets near half of today's at every corner are needed before the worst of 200 draws holds -55 dBc: with the input charge held at its present swing, halving the N pair's offset and dividing the P pair's by 1.4 still leaves -54.42 dBc at ss_cold. Neither the network nor the size of the pairs reaches the row.

## 4 Status

The figures above come from the model's former mismatch draws, which split three typed offset sigmas of a 30-sample run into pair and mirror terms and added the mirror term as a constant. That split overstated the step (design review, section "Review after the margin over mismatch", finding R1). The model now takes each matched pair's step from the kit's mismatch copies at the corner of its run, and with the bottom summing mirror at twice its gate area the row is met at every corner: -55.27 dBc at ss_cold to -58.44 dBc at ff_hot in the release run of 2026-12-25 on commit db5bbf9. This record is kept as a record of the attempt and no longer stands behind a pending row.
