# ugf_spread, attempt C: Miller capacitance moved from gp to gn

Near the upper rail only the N pair drives gp, and gp swings with the output while M39 is in triode. This attempt moves most of the Miller capacitance onto gn, which the NMOS output device holds in saturation at the upper end.

## 1 Change

CM1 (gp to the nulling node) went from 16 um to 8 um square and CM2 (gn to the nulling node) from 24 um to 26.5 um square, so the sum is nearly unchanged (766 um2 against 832 um2). M39 is at its landed size. No other device changed.

## 2 Run

The design as landed at commit 7a3eb1c, with the change above made in the class-AB schematic of a separate clone, was built with `make netlist layout` and run with `signoff sim signoff/dorail.toml loop --corner tt` on 2026-12-25. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics. The crossing at each of the 65 common modes from 0.1 V to 1.7 V was read from the run's `loop.dat` with the loop post's own crossing measurement.

## 3 Figures

The table below sets the attempt against the same bench on the landed design, both at tt.

| figure | landed design | attempt C |
|---|---|---|
| least crossing | 22.69 MHz at 1.7 V | 31.76 MHz at 1.7 V |
| greatest crossing | 39.04 MHz at 0.525 V | 56.62 MHz at 1.4 V |
| ugf_spread | 72.08% | 78.27% |
| least phase margin | 65.37 deg at 1.4 V | 47.83 deg at 1.525 V |
| least loop gain at 20 kHz | 64.02 dB | 64.70 dB |

The crossing rises most near the upper knee, the spread grows, and the phase margin falls below the specification's 55 deg, so the change cannot be kept.
