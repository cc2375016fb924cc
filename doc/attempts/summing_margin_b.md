# summing_margin, attempt B: wide cascodes and a wider triode replica

The case is given in attempt A. This attempt moves room from M32 to M34 with the triode replica MB28 and cuts both V_DSsat.

## 1 Change

M31 M32 at 144/0.5 um (the landed gate area), M33 M34 at 240 um wide with MB9 at 60 um, MB28 from 2 to 3.6 um, MB29 at 1.0 um. The supply-rejection cascode on M42 is in place.

## 2 Run

As in attempt A, at the five corners and fs_hot, and the loop bench at tt and ss_cold. Runs are in /work/runs_psrr/x/v6_*.

## 3 Figures

The table below gives the row and the phase margin.

| corner | summing_margin | device | phase margin |
|---|---|---|---|
| tt | 94.4 mV | M36 | 58.0 deg |
| ss_cold | 77.1 mV | M32 | 50.3 deg |
| ss_hot | 110.3 mV | M36 | |
| ff_cold | 79.1 mV | M32 | |
| ff_hot | 85.4 mV | M34 | |
| fs_hot | 28.4 mV | M34 | |

The five corners reach the 75 mV aim, but the wide cascodes load the fold nodes and the phase margin at ss_cold falls under the specification's 55 deg. fs_hot still misses 50 mV. Rejected.
