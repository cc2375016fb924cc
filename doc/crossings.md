# dorail crossings

The five sign-off corners pair each process with the supply and temperature that usually go with it: slow devices at 1.62 V, fast devices at 1.98 V, and resistors and capacitors at the matching extreme. The specification's ranges also allow the other combinations, and a block can stop working there while every corner passes. Before the corners count as closed, the shortest bench of each block is run once at each of these crossings, outside CI, on the final design.

## 1 Crossings

The crossings and the case each one stresses are listed below.

| crossing | devices | supply | temperature | res, cap | stresses |
|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | slow devices with the most supply, widest zener voltage |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low | fast, leaky devices with the least room for the fold nodes and cascodes |
| sf_cold | sf | 1.8 V | -40 C | typical | N and P pairs apart, cold |
| sf_hot | sf | 1.8 V | 105 C | typical | N and P pairs apart, hot |
| fs_cold | fs | 1.8 V | -40 C | typical | P and N pairs apart, cold |
| fs_hot | fs | 1.8 V | 105 C | typical | P and N pairs apart, hot |
| ff_rc_high | ff | 1.62 V | 105 C | high | lowest cutoff with the fastest op-amp |
| ss_rc_low | ss | 1.62 V | -40 C | low | highest cutoff with the slowest op-amp |

With sf and fs devices one pair is slow and the other fast, so the gm at the two lone-pair ends and the zener voltage move apart, which the constant-gm stage must survive. These crossings run at the nominal 1.8 V, so that the skew of the process is the only change. The supply ends are covered by the other crossings.

In the kit's model the resistance of res_high_po rises with temperature (a body tc1 of 0.514e-3 per K), so the cutoff is lowest hot and highest cold. On the schematic the filter bench gave 370.1 kHz with ff devices, res and cap high at 105 C against 399.3 kHz at -40 C, and 685.7 kHz with ss devices, res and cap low at -40 C against 635.8 kHz at 105 C. The supply moves either cutoff by less than 1 kHz (370.1 kHz at 1.62 V and 370.9 kHz at 1.98 V, 685.7 kHz and 686.2 kHz), so both passive crossings run at 1.62 V, where the op-amp has the least headroom.

## 2 Benches

Each block is represented by its shortest bench, as listed below.

| block | bench | rows judged at the crossings |
|---|---|---|
| input stage | gm | gm_variation |
| op-amp | loop | unity_gain_frequency, phase_margin |
| zener | zener_loop | zener_loop_phase_margin, zener_loop_margin_window, zener_loop_window_mid |
| bias and stacks | headroom | floating_source_margin, input_pair_margin, summing_margin |
| class-AB output | iq | none, the quiescent current is recorded |
| network | filter | cutoff |

The iq bench stands for the class-AB output because it takes about 1.5 s per run, against about 110 s for the swing bench.

## 3 Running

`make crossings` runs each bench at each crossing with `signoff sim crossings/dorail_crossings.toml BENCH --corner CROSSING`, two runs at a time, and writes `build/crossings/table.md` with every figure that the benches print. The log of each run is kept under `build/crossings/runs/`. The target fails when a run gives no figures. A missed row is written in the table and does not stop the target.

The configuration `crossings/dorail_crossings.toml` includes the sign-off configuration and, through it, the locked limits, so every row is the specification's or one of the project's own. Its own corners are added to the five corners, and only they are run. `signoff validate` accepts it and `signoff sim` runs a bench at a crossing with the locked rows. The file lies outside `signoff/`, so CI never runs it.

Note that `--corner` replaces each row's own corners. A row that the specification states at named corners (cutoff_typical and quiescent_current at tt) would be judged at the crossing as well, so the table gives no verdict for such rows.

## 4 Results

The table below holds the figures of one `make crossings` run on 2026-12-25, on the design of the commit that gives `dorail_input` its layout in the sign-off configuration. Every figure comes from the configuration `crossings/dorail_crossings.toml`, with the bench named in its row, at the crossing named in its column. In every run `dorail_input` is its netlist extracted by Magic from the drawn layout (capacitance only), and the bias, summing and class-AB cells and the network are their schematics. The table that this run wrote, `build/crossings/table.md`, labels the view "schematic", because `run_crossings.py` then read only signoff's list of schematic cells; the script now also names the drawn cells, and the figures are unchanged by that.

| row | bench | limit | ss_cold_1v98 | ff_hot_1v62 | sf_cold | sf_hot | fs_cold | fs_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|---|---|---|
| gm_variation | gm | 20% or less | 18.02% | 10.11% | 12.50% | 15.45% | 13.13% | 16.96% | 10.12% | 14.59% |
| unity_gain_frequency | loop | 12 MHz or more | 34.90 MHz | 17.82 MHz | 38.35 MHz | 18.00 MHz | 28.39 MHz | 16.35 MHz | 15.28 MHz | 38.17 MHz |
| phase_margin | loop | 55 deg or more | 64.83 deg | 62.45 deg | 58.16 deg | 65.22 deg | 64.37 deg | 69.63 deg | 73.02 deg | **53.34 deg** (CM 1.4 V) |
| ugf_spread | loop | 25% or less | **48.25%** | **101.0%** | **39.68%** | **90.01%** | **66.40%** | **111.9%** | **105.2%** | **28.72%** |
| loop_gain_20k | loop | 50 dB or more | 64.33 dB | 63.66 dB | 65.34 dB | 62.89 dB | 65.12 dB | 62.80 dB | 61.65 dB | 65.81 dB |
| zener_loop_phase_margin | zener_loop | 45 deg or more | 73.34 deg | 68.54 deg | 71.25 deg | 68.74 deg | 70.75 deg | 76.59 deg | 72.81 deg | 68.75 deg |
| zener_loop_margin_window | zener_loop | 45 deg or more | 72.72 deg | 68.02 deg | 70.79 deg | 67.96 deg | 69.74 deg | 76.60 deg | 72.37 deg | 68.41 deg |
| zener_loop_window_mid | zener_loop | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| floating_source_margin | headroom | 0.1 V or more | 0.724 V | 0.596 V | 0.516 V | 0.714 V | 0.604 V | 0.802 V | 0.596 V | 0.370 V |
| input_pair_margin | headroom | 0.05 V or more | 0.623 V | 0.139 V | 0.559 V | 0.374 V | 0.386 V | 0.065 V | 0.139 V | 0.589 V |
| summing_margin | headroom | 0.05 V or more | 0.058 V (M32) | 0.055 V (M34) | 0.056 V (M35) | 0.060 V (M36) | 0.056 V (M32) | **0.013 V** (M34, CM 0.1 V) | 0.055 V (M34) | 0.057 V (M32) |
| tail_stack, recorded | headroom | (1.52 V or less at ss_cold) | 1.466 V | 0.970 V | 1.460 V | 1.200 V | 1.229 V | 0.975 V | 0.970 V | 1.433 V |
| quiescent current, recorded | iq | (500 uA or less at tt) | 265.7 uA | 292.7 uA | 252.4 uA | 280.4 uA | 273.1 uA | 310.3 uA | 292.7 uA | 236.6 uA |
| cutoff | filter | 350 to 720 kHz | 407.5 kHz | 621.2 kHz | 512.6 kHz | 475.9 kHz | 512.4 kHz | 475.5 kHz | 369.8 kHz | 684.0 kHz |

Figures in bold miss their limit. The ugf_spread row misses at every crossing, as it does at the five corners (the design failure 'Crossing spread of 40 to 121% over common mode'), and stands on the pending list. Two more misses belong to the crossings alone, and each stands on the pending list with its figure:

- phase_margin at ss_rc_low, 53.34 deg at common mode 1.4 V. With slow devices at -40 C and the low resistor and capacitor values, the crossing stays at 38.2 MHz or more over common mode, and the least margin falls at 1.4 V, near the upper knee where both pairs still conduct. A nulling resistor 25% longer (L = 5 um) was tried on the schematic and gave 53.31 deg, so the resistor does not set it, and the design was not changed.
- summing_margin at fs_hot, 12.7 mV on the cascode M34 at common mode 0.1 V. With fast N and slow P devices, hot, the output at 0.1 V leaves M39 at its least current, `gp` rises toward VDD and M34's drain comes within its saturation voltage of its source. The five corners leave M34 at least 55 mV.
