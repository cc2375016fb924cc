# thd_mismatch_tail, attempt B: the nulling resistor for the top mirror's phase

Attempt A reached the aim of -56.5 dBc with both summing mirrors at twice their area but left 50.1 deg of phase margin at the crossing ss_rc_low. This attempt lengthens the nulling resistor RZ, so that its zero gives back the phase that the top mirror's lower pole takes, and sizes the top mirror between its former size and attempt A's.

## 1 Change

RZ (res_high_po, W 1 um) went from L 4 um to L 5, 6 or 8 um. The bottom mirror stayed at W 136 L 0.7 um, and the top mirror was taken at W 272 L 0.7 um (attempt A), W 232 L 0.6 um (1.44 times its former area) or W 208 L 0.54 um (1.17 times).

## 2 Runs

`signoff sim crossings/dorail_crossings.toml loop --corner ss_rc_low` for each trial, and `signoff sim signoff/dorail.toml loop headroom` at the five corners for the two that held 55 deg, on the working tree of commit 68a8998 with the changes above (extracted input stage and network, other cells schematic).

## 3 Figures

| top mirror | RZ | phase margin at ss_rc_low | crossing at ss_rc_low | ugf_spread_tone, most of the five corners |
|---|---|---|---|---|
| W 272 L 0.7 um | L 4 um | 50.1 deg | 30.9 MHz | 23.6% (ss_hot) |
| W 272 L 0.7 um | L 5 um | 52.5 deg | 31.7 MHz | not run |
| W 272 L 0.7 um | L 6 um | 54.2 deg | 32.7 MHz | not run |
| W 272 L 0.7 um | L 8 um | 55.1 deg | 35.4 MHz | not run |
| W 232 L 0.6 um | L 6 um | 56.8 deg | 33.5 MHz | 36.3% (ss_hot) |
| W 208 L 0.54 um | L 5 um | 57.2 deg | 32.7 MHz | 26.8% (ss_hot) |
| W 208 L 0.54 um | L 4 um | 55.0 deg (54.96) | 31.8 MHz | not run |

A longer RZ does give the phase back, but it moves the crossing over the tone's range apart: at ss_hot the spread rises past the 25% of ugf_spread_tone with either top mirror that holds 55 deg at ss_rc_low. With RZ as drawn, even 1.17 times the top mirror's area leaves 54.96 deg at ss_rc_low. The top mirror stays at W 192 L 0.5 um and RZ at L 4 um.
