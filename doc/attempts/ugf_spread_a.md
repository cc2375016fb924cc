# ugf_spread, attempt A: output PMOS at half length

The row ugf_spread holds the spread of the loop's crossing over common mode 0.1 V to VDD - 0.1 V, (max - min) / min, to 25% or less. On the landed design it reads 72.1% at tt. The crossing falls in the last 50 mV before the upper rail, where the output PMOS M39 sources the 20 kohm load in triode and the Miller loop loses gain.

## 1 Change

M39 went from W = 150 um, L = 1 um to W = 75 um, L = 0.5 um, with nf = 15 kept. The gate area is a quarter and W/L is unchanged, so gp carries less of M39's gate capacitance (about 1.3 pF) when the output nears the rail. The class-AB bias copy MB12 stayed at L = 1 um, so this attempt also breaks the match of the translinear loop. No other device changed.

## 2 Run

The design as landed at commit 7a3eb1c, with the change above made in the class-AB schematic of a separate clone, was built with `make netlist layout` and run with `signoff sim signoff/dorail.toml loop --corner tt` on 2026-12-25. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics. The crossing at each of the 65 common modes from 0.1 V to 1.7 V was read from the run's `loop.dat` with the loop post's own crossing measurement.

## 3 Figures

The table below sets the attempt against the same bench on the landed design, both at tt.

| figure | landed design | attempt A |
|---|---|---|
| least crossing | 22.69 MHz at 1.7 V | 24.87 MHz at 1.7 V |
| greatest crossing | 39.04 MHz at 0.525 V | 42.28 MHz at 1.375 V |
| ugf_spread | 72.08% | 70.01% |
| least phase margin | 65.37 deg at 1.4 V | 81.63 deg at 1.4 V |
| least loop gain at 20 kHz | 64.02 dB | 64.03 dB |

The crossing rises nearly alike at every common mode, and the loss at 1.7 V stays. The row is missed by 45 points.
