# model_thd_mismatch_worst, attempt B: network at a third of its impedance

Attempt A halved the network's impedance and left the worst of 200 model draws at -50.90 dBc at ss_cold, against the row's limit of -55 dBc. This attempt takes the impedance a step further to see whether any of the worst draw still follows the input charge.

## 1 Change

Starting from the design of commit 301cc41, R1 went to L = 53.7 um and R2 to 56.5 um, so the source and R1 together, and R2, are 18.8 kohm, a third of the former 56.3 kohm. C1 went to 112.1 um square and C2 to 76.7 um square, 25.2 pF and 11.8 pF, which is about 6150 um2 of MIM beyond attempt A. No other cell changed.

## 2 Runs

The change was made in a separate copy of the project, built with `make netlist layout` and run with `signoff sim signoff/dorail.toml model --corner ss_cold`, `--corner tt` and `signoff sim signoff/dorail.toml thd --corner ss_cold --samples 30`. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics. The model's offsets are those of attempt A.

## 3 Figures

The table below sets the attempt against attempt A.

| figure | attempt A | attempt B |
|---|---|---|
| model THD at nominal matching, tt | -66.34 dBc | -69.88 dBc |
| model THD at nominal matching, ss_cold | -61.60 dBc | -64.95 dBc |
| model worst of 200 draws, tt | -52.22 dBc | -52.15 dBc |
| model worst of 200 draws, ss_cold | -50.90 dBc | -51.11 dBc |
| transistor THD at nominal matching, ss_cold | -61.17 dBc | -64.16 dBc |
| transistor THD, 30 samples, ss_cold | -61.28 to -55.23 dBc | -64.34 to -55.82 dBc |
| cutoff, model, ss_cold | 411.5 kHz | 412.8 kHz |
| output noise, model, ss_cold | 72.30 uVrms | 71.35 uVrms |

A third less impedance buys 3.4 dB at nominal matching and 0.2 dB on the worst model draw, so the worst draw no longer depends on the input charge. The row is missed by 3.9 dB at ss_cold, and the design keeps attempt A, whose MIM is half as large.

## 4 Status

The figures above come from the model's former mismatch draws, which split three typed offset sigmas of a 30-sample run into pair and mirror terms and added the mirror term as a constant. That split overstated the step (design review, section "Review after the margin over mismatch", finding R1). The model now takes each matched pair's step from the kit's mismatch copies at the corner of its run, and with the bottom summing mirror at twice its gate area the row is met at every corner: -55.27 dBc at ss_cold to -58.44 dBc at ff_hot in the release run of 2026-12-25 on commit db5bbf9. This record is kept as a record of the attempt and no longer stands behind a pending row.
