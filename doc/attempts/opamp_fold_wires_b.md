# opamp_fold_wires, attempt B: wider channel, legs spread

## 1 Change

Against attempt A the channel between the input and the summing stages grew from 3 to 5 um, the N fold nets' legs moved to 3.75 and 1.25 um left of the summing stage (2.5 um apart and 1.25 um from each cell), and their crossings of the summing stage to 101 and 94 um, 6 um apart. The rails stop 2 um past the class-AB stage's supply columns, which moves gp and gn only.

## 2 Runs

As in attempt A, on the layout of this attempt, which was not committed; extracted layouts (capacitance only).

## 3 Figures

| net | attempt A | attempt B |
|---|---|---|
| nfold_p | 21.95 fF | 19.61 fF |
| nfold_m | 20.24 fF | 18.15 fF |
| pfold_p | 17.35 fF | 17.60 fF |
| pfold_m | 18.49 fF | 18.76 fF |

Spreading the pair gains about 2 fF. Most of what remains is the fringe of each line to everything around it, about 75 aF per um of metal 3 or 4 in Magic's technology file, over the same route length.
