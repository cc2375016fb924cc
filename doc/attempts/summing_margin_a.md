# summing_margin, attempt A: wider top cascodes

The row summing_margin holds the least V_DS - V_DSsat of M31 to M38 over common mode 0.1 V to VDD - 0.1 V to 50 mV or more, and the design aims at 75 mV at the five corners. Before this attempt the row read 56.5 to 70 mV at the five corners and 12.7 mV on M34 at common mode 0.1 V at the crossing fs_hot (fs, 1.8 V, 105 C).

At fs_hot the output device M39 needs only 0.31 V of gate drive at common mode 0.1 V, where the output sinks the 20 kohm load, so gp sits 0.31 V under VDD. M32 and M34 must fit in that 0.31 V. The triode replica MB28 holds M32's V_SD at 0.21 V there, which leaves M34 0.11 V against 0.095 V of V_DSsat. The replica's V_SD rises with temperature while the gate drive of the fast PMOS falls.

## 1 Change

Besides the supply-rejection cascode on M42, M31 M32 went from 96/0.75 um to 96/0.5 um, M33 M34 from 80 to 160 um wide and their density copy MB9 from 20 to 40 um, and MB29 from 1.5 to 1.2 um.

## 2 Run

`signoff sim` of a copy of the headroom bench that also prints each device's least margin, at ss_cold, ff_cold, ff_hot (signoff/dorail.toml) and fs_hot (crossings/dorail_crossings.toml), with `--schematic`. The summing and bias cells are schematics, with the netlists patched in the run's build folder. Runs are in /work/runs_psrr/x/v3_head_*.

## 3 Figures

The table below gives the least margin of the limiting devices.

| corner | M32 | M34 | M36 |
|---|---|---|---|
| ss_cold | 89.3 mV | 462 mV | 79.8 mV |
| ff_cold | 89.7 mV | 347 mV | 70.2 mV |
| ff_hot | 133.8 mV | 54.3 mV | 80.0 mV |
| fs_hot | 132.8 mV | -0.4 mV | 93.0 mV |

The wider MB9 lowers its V_SG, so MB28 in triode takes more V_SD and M32's room grows at the cost of M34's. fs_hot is worse than before.
