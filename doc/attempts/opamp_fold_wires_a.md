# opamp_fold_wires, attempt A: fold nets through the channel

The plan for the op-amp drawn whole gives each of the four fold nets at most 10 fF of wire capacitance between the input and the summing stages. The figure is the net's capacitance in Magic's extraction of `dorail_opamp` less what the extractions of the leaf cells alone give the ports on it (`tools/wire_cap.py`).

## 1 Change

The four leaves stand in one row as drawn, 3 um apart between the input and the summing stages. The N fold nets leave the input stage at 25.19 and 26.39 um, climb the channel in metal 3 at 2.2 and 0.8 um left of the summing stage, and cross it in metal 4 at 96 and 94 um to its fold inputs at its far side. The P fold nets run straight across at 23.9 and 22.7 um. The rails of metal 5 run the whole row. This is the layout of commit 0b35ba0.

## 2 Runs

`make layout`, then `signoff extract` on the op-amp's and each leaf's configuration, then `tools/wire_cap.py dorail_opamp nfold_p nfold_m pfold_p pfold_m gp gn --schematic build/dorail_opamp.spice`. The figures are from the extracted layouts (capacitance only).

## 3 Figures

| net | wire capacitance | route |
|---|---|---|
| nfold_p | 21.95 fF | about 170 um |
| nfold_m | 20.24 fF | about 170 um |
| pfold_p | 17.35 fF | about 121 um |
| pfold_m | 18.49 fF | about 121 um |

Between the two N fold nets alone the wires add 9.0 fF, and between each and vss 7.1 fF. Each pair runs 0.8 to 1.6 um apart over most of its length.
