# opamp_fold_wires, attempt C: summing stage mirrored

## 1 Change

The summing stage is placed mirrored left to right, 3 um from the input stage, so its fold columns stand at its near side. All four fold nets run straight across in metal 4 at 22.7 to 26.39 um, and the N fold nets climb 70 um inside the summing stage along their own columns, which are free of metal 3 below their ports. The rails stop as in attempt B. This is the layout of commit 1cd4e03.

## 2 Runs

As in attempt A, on the layout of this attempt; extracted layouts (capacitance only). `signoff sim signoff/dorail_opamp.toml opamp_loop --corner tt` gave a phase margin of 69.98 deg on the drawn op-amp, against 69.57 deg for attempt A.

## 3 Figures

| net | attempt A | attempt B | attempt C |
|---|---|---|---|
| nfold_p | 21.95 fF | 19.61 fF | 17.83 fF |
| nfold_m | 20.24 fF | 18.15 fF | 15.38 fF |
| pfold_p | 17.35 fF | 17.60 fF | 11.62 fF |
| pfold_m | 18.49 fF | 18.76 fF | 10.93 fF |
| gp | 24.11 fF | 14.04 fF | 17.13 fF |
| gn | 32.38 fF | 12.81 fF | 15.88 fF |

## 4 Status

The shortest route of an N fold net is set by its ports: the input stage's pad at 25 um and the foot of the summing stage's column at 95 um, 55 um apart in x, so about 125 um of line at about 75 aF per um, 9.4 fF before any coupling, and the pair's columns are 1.2 um apart in the summing cell. The budget of 10 fF needs those ports moved inside the summing cell, which this issue leaves as drawn. The figures stay on the pending list as opamp_fold_wires.
