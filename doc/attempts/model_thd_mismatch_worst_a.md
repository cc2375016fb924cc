# model_thd_mismatch_worst, attempt A: network at half its impedance

The row model_thd_mismatch_worst holds the worst THD of the thd tone over 200 fixed-seed model draws of the pair and mirror offsets and the N/P gm split to -55 dBc at every corner. Before this attempt the network was 112.6 kohm in all (the 1 kohm source, R1 and R2) with C1 of 8.4 pF and C2 of 3.9 pF, and the model with the offsets of the 30-sample offset run at tt gave a worst draw of -52.16 dBc at tt and -49.93 dBc at ss_cold.

## 1 Change

R1 went from L = 169 um to 82.4 um and R2 from 172 um to 85.4 um (res_high_po, W = 1 um), so the source and R1 together, and R2, are 28.1 kohm. C1 went from 64.7 um to 91.5 um square and C2 from 44.2 um to 62.6 um square (cap_mim_m3_1), 16.8 pF and 7.9 pF. The cutoff and the Q hold, and the op-amp's input charge flows through half the impedance. No other cell changed. This is the design of commit 301cc41.

## 2 Runs

Each run was made with `make netlist layout` and then `signoff sim signoff/dorail.toml model --corner CORNER` at tt, ss_cold and ff_hot, and `signoff sim signoff/dorail.toml thd --corner ss_cold --samples 30` for the transistors. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics. The model's offsets are 2.80, 2.54 and 3.09 mV at common mode 0.1 V, VDD/2 and VDD - 0.1 V.

## 3 Figures

The table below sets the attempt against the former network. The former network's model figures at tt and ss_cold are its model runs' parameters with the same offsets.

| figure | former network | attempt A |
|---|---|---|
| model THD at nominal matching, tt | -60.17 dBc | -66.34 dBc |
| model THD at nominal matching, ss_cold | -55.68 dBc | -61.60 dBc |
| model worst of 200 draws, tt | -52.16 dBc | -52.22 dBc |
| model worst of 200 draws, ss_cold | -49.93 dBc | -50.90 dBc |
| model worst of 200 draws, ff_hot | | -52.56 dBc |
| transistor THD at nominal matching, ss_cold | -55.54 dBc | -61.17 dBc |
| transistor THD, 30 samples, ss_cold | -55.61 to -52.97 dBc | -61.28 to -55.23 dBc |

The nominal figure falls by 6 dB at both corners and the transistor rows thd_mismatch and thd_margin are met, but the worst model draw hardly moves. It is set by the step from one pair's offset to the other's as the tone crosses the knees, which the network does not touch. The row is missed by 4.1 dB at ss_cold.

## 4 Status

The figures above come from the model's former mismatch draws, which split three typed offset sigmas of a 30-sample run into pair and mirror terms and added the mirror term as a constant. That split overstated the step (design review, section "Review after the margin over mismatch", finding R1). The model now takes each matched pair's step from the kit's mismatch copies at the corner of its run, and with the bottom summing mirror at twice its gate area the row is met at every corner: -55.27 dBc at ss_cold to -58.44 dBc at ff_hot in the release run of 2026-12-25 on commit db5bbf9. This record is kept as a record of the attempt and no longer stands behind a pending row.
