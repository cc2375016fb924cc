# summing_margin, attempt C: wider, shorter top mirror with a balanced replica

The case is given in attempt A. Attempt B showed that the top cascodes must keep their width for the phase margin, so this attempt lowers the top mirror's V_DSsat alone and sets the triode replica so that the row holds at fs_hot.

## 1 Change

M31 M32 from 96/0.75 um to 192/0.5 um (W/L 384), MB28 from 2 to 3.2 um. M33 M34 and MB9 are unchanged. MB29 stays at 1.5 um, because a higher bottom fold took the P pair under its 50 mV margin at fs_hot (29.2 mV with MB29 at 1.0 um).

## 2 Run

`signoff sim signoff/dorail.toml headroom --corner CORNER` at the five corners and `signoff sim crossings/dorail_crossings.toml headroom --corner fs_hot`, with the drawn input stage extracted and the other cells schematic. Runs are in /work/runs_psrr/final2.

## 3 Figures

The table below gives the row before and after.

| corner | before | after | device, common mode |
|---|---|---|---|
| tt | 62.8 mV | 63.3 mV | M36, 0.225 V |
| ss_cold | 57.2 mV | 56.3 mV | M32, 1.52 V |
| ss_hot | 69.8 mV | 70.5 mV | M36, 0.198 V |
| ff_cold | 56.5 mV | 57.6 mV | M32, 1.855 V |
| ff_hot | 60.9 mV | 62.7 mV | M36, 0.174 V |
| fs_hot | 12.7 mV | 51.6 mV | M34, 0.1 V |

The row holds at the five corners and at fs_hot. The 75 mV aim is missed at every corner, by 19 mV at ss_cold. The stack M32 M34 must fit under the gate drive of M39, and the replica's V_SD rises with temperature where that drive falls, so room moved to M34 at fs_hot is taken from M32 at the cold corners. A further gain needs a replica whose V_SD follows the top mirror's current over common mode, or more gate drive on M39 from the class-AB sheet.
