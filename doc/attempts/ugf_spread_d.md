# ugf_spread, attempt D: output PMOS and its bias copy at half length

Attempt A shortened M39 alone and broke the class-AB translinear loop. This attempt shortens M39 and its bias copy MB12 together, so the loop keeps its match and M39 runs nearer weak inversion, with a lower saturation voltage at the rail.

## 1 Change

M39 went from L = 1 um to L = 0.5 um at W = 150 um, nf = 15, and MB12 in the bias network from L = 1 um to L = 0.5 um at W = 30 um, nf = 3. No other device changed.

## 2 Run

The design as landed at commit 7a3eb1c, with the change above made in the class-AB and bias schematics of a separate clone, was built with `make netlist layout` and run on 2026-12-25 with `signoff sim signoff/dorail.toml loop --corner CORNER` at tt, ss_cold and ff_hot, and with `signoff sim signoff/dorail.toml headroom --corner ff_hot`. The landed design was run the same way for the comparison. `dorail_input` is its netlist extracted from the drawn layout (capacitance only), and the other cells are their schematics. The crossing at every common mode was read from each run's `loop.dat` with the loop post's own crossing measurement.

## 3 Figures

The table below sets the attempt against the same benches on the landed design.

| figure | landed design | attempt D |
|---|---|---|
| ugf_spread, tt | 72.08% (22.69 MHz at 1.7 V to 39.04 MHz at 0.525 V) | 47.56% (30.56 MHz at 0.1 V to 45.09 MHz at 1.4 V) |
| ugf_spread, ss_cold | 40.02% (33.38 MHz at 0.7 V to 46.74 MHz at 1.4 V) | 65.78% (36.07 MHz at 0.7 V to 59.80 MHz at 1.45 V) |
| ugf_spread, ff_hot | 120.69% (17.62 MHz at 1.88 V to 38.88 MHz at 0.475 V) | 71.67% (23.11 MHz at 0.1 V to 39.67 MHz at 0.475 V) |
| least phase margin, tt | 65.37 deg | 76.57 deg |
| least phase margin, ss_cold | 60.55 deg | 64.99 deg |
| summing_margin, ff_hot | 60.9 mV (M36 at 0.174 V) | -41.7 mV (M34 at 0.1 V) |

The spread falls at tt and ff_hot but rises at ss_cold, where the crossing now peaks near the upper knee, and stays above 25% at every corner. With its lower V_SG at ff_hot, M39 puts the summing cascode M34 in triode at common mode 0.1 V, which is review finding L2 returned, so the change cannot be kept.
