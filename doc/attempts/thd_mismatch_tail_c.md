# thd_mismatch_tail, attempt C: the N pair at twice its area again

With the top mirror held at its former size (attempts A and B), the remaining lever of the step is the N pair. The model at ss_cold, with the bottom mirror at twice its area, put the N pair at twice its area on a par with attempt A's mirrors (mean worst of 200 draws over ten seeds -55.79 against -55.73 dBc).

## 1 Change

The N pair M1 M2 and its replicas M15 M22 went from W 21 L 2.1 um to W 30 L 3 um at nf 6, twice the gate area at the same W/L, in the schematic and the layout script alike, with the bottom mirror at W 136 L 0.7 um and the top mirror at W 192 L 0.5 um.

## 2 Runs

`signoff sim crossings/dorail_crossings.toml loop --corner ss_rc_low` on the working tree of commit 68a8998 with the change above, after `make netlist layout` (extracted input stage and network, other cells schematic).

## 3 Figures

| figure | bottom mirror alone at twice its area | with the N pair at twice its area |
|---|---|---|
| phase margin at ss_rc_low | 56.3 deg | 53.6 deg |
| crossing at ss_rc_low | 31.9 MHz | 31.6 MHz |

The larger N pair adds its capacitance to the fold nodes, whose poles sit near the mirror poles, and the crossing ss_rc_low loses 2.8 deg, under the specification's 55 deg. The 200-sample run was stopped, since the change could not stand. The bottom mirror was tried at three and four times its area with the top mirror and the N pair as before: 55.8 deg (W 166 L 0.85 um) and 53.6 deg (W 192 L 1 um) at ss_rc_low, with the model's tail gaining under 0.1 dB from two to three times the area. The design keeps the bottom mirror at twice its area, which leaves the crossing's phase margin where it was.
