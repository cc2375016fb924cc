# thd_mismatch_tail, attempt A: both summing mirrors at twice their area

The row thd_mismatch_tail holds the thd tone in each of 200 fixed-seed mismatch samples at ss_cold to -55 dBc or less, and the design aims at 1.5 dB below that, -56.5 dBc, on the extracted input stage. Before this attempt the worst of the 200 samples was -55.74 dBc (sample 121, mean -60.84 dBc, sigma 1.30 dB), from `signoff sim signoff/dorail.toml thd --corner ss_cold --samples 200` on commit a19894b. The model's copies at ss_cold gave the gate-referred steps of the N pair 1.20 mV, the P pair 1.21 mV, the bottom mirror 0.70 mV and the top mirror 0.88 mV.

## 1 Change

M31 M32 went from W 192 L 0.5 um to W 272 L 0.7 um and M35 M36 from W 96 L 0.5 um to W 136 L 0.7 um, twice the gate area at the same W/L, so V_DSsat and the fold margin stay. This is the design of commit 9a42244.

## 2 Runs

`signoff run signoff/dorail.toml --release` on a clean clone of commit 9a42244 (extracted input stage and network, other cells schematic), and `make crossings` on the same clone.

## 3 Figures

| figure | before | attempt A |
|---|---|---|
| worst of 200 samples at ss_cold | -55.74 dBc | -56.90 dBc |
| mean and sigma of the 200 samples | -60.84 dBc, 1.30 dB | -61.00 dBc, 1.16 dB |
| model's worst of 200 draws at ss_cold | -55.06 dBc | -55.77 dBc |
| phase margin, least of the five corners | 67.2 deg (ff_cold) | 60.5 deg (ff_cold) |
| phase margin at the crossing ss_rc_low | 56.3 deg | 50.1 deg |
| ugf_spread_tone, most of the five corners | 22.8% (ss_hot) | 23.6% (ss_hot) |
| summing_margin, least of the five corners | 56.3 mV (ss_cold) | 56.7 mV (ff_cold) |

The tail reaches the aim, but at ss_rc_low (ss devices, 1.62 V, -40 C, resistors and capacitors low) the Miller capacitors are small and the crossing is highest (30.9 MHz), and the top mirror's pole, halved by the larger devices, takes the phase margin under the specification's 55 deg. With the bottom mirror alone at twice its area the crossing keeps 56.3 deg, so the loss is the top mirror's.
