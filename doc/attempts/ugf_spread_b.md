# ugf_spread, attempt B: half-length output PMOS with doubled Miller capacitors

Attempt A lowered the gate load of M39 and left the spread near 70%. This attempt tests whether the loss near the rail depends on the crossing's frequency, by moving the crossing down with larger Miller capacitors.

## 1 Change

M39 is at W = 75 um, L = 0.5 um, nf = 15, as in attempt A. CM1 went from 16 um to 22.6 um square and CM2 from 24 um to 33.9 um square, which doubles the area of each. No other device changed.

## 2 Run

The design as landed at commit 7a3eb1c, with the changes above made in the class-AB schematic of a separate clone, was built with `make netlist layout` and run with `signoff sim signoff/dorail.toml loop --corner tt` on 2026-12-25. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics. The crossing at each of the 65 common modes from 0.1 V to 1.7 V was read from the run's `loop.dat` with the loop post's own crossing measurement.

## 3 Figures

The table below sets the attempt against the same bench on the landed design, both at tt.

| figure | landed design | attempt B |
|---|---|---|
| least crossing | 22.69 MHz at 1.7 V | 13.50 MHz at 1.7 V |
| greatest crossing | 39.04 MHz at 0.525 V | 23.10 MHz at 1.375 V |
| ugf_spread | 72.08% | 71.14% |
| least phase margin | 65.37 deg at 1.4 V | 96.32 deg at 1.7 V |
| least loop gain at 20 kHz | 64.02 dB | 58.21 dB |

The crossing halves and its spread does not move, so the loss near the rail is a loss of loop gain and not a pole near the crossing. The least crossing also falls close to the specification's 12 MHz, so the change cannot be kept.
