.. ==============================================================================
.. design_review.rst  review findings, fixes and covering runs
.. ==============================================================================

=======================
dorail design review
=======================

1 Findings on the plan
======================

The plan was reviewed before design work by working concrete cases through it at the worst corner. The table below keeps each finding with its failing case, its severity, the fix that went into the design and the bench or record that covers it. Benches are named as in the sign-off configuration, and a bench "at every corner" runs in ``signoff run`` at tt, ss_cold, ss_hot, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold the zener voltage plus both tail saturation voltages exceeds the supply, so the zener never turns on and gm dips at mid common mode.
     - high
     - Input pairs near gm/Id of 15, tails with V_DSsat below 0.1 V, P pair n-well tied to its source. The stack reads 1.434 V at ss_cold against a budget of 1.52 V.
     - gm and zener_loop at every corner; headroom at ss_cold (rows tail_stack, pbias_ab); headroom table of the README
   * - R2
     - The tail multiplier sets no overlap gm, leaving a plateau step of 11 to 19%.
     - high
     - The replica fraction I_r/S is set by unit count in the tail array. S is 11 units, M24 and M23 take 2, and 2 spare units allow a change.
     - gm at every corner (row gm_variation)
   * - R3
     - Offset at common mode 0.1 V fails with small P devices and a bottom mirror carrying the whole P tail.
     - high
     - P pair W L of 140 um2, N pair 22.5 um2, replicas alike, summing mirrors at L of 3 um or more.
     - offset, 30 samples at every corner. Still open at ff_hot, 0.1 V (5.08 mV), on the pending list
   * - R4
     - Fixed top sources over one bottom mirror let the class-AB current follow the common mode.
     - medium
     - Two cascoded mirrors, both biased by the floating current source M41 M42.
     - iq at tt; loop at every corner over the whole common-mode range
   * - R5
     - Regular bias stacks in lvt translinear loops move the output quiescent current by 3 times over process.
     - high
     - The class-AB bias stacks use the lvt type, length and current density of the devices they copy.
     - iq at tt; loop at ss and ff corners
   * - R6
     - With M43's well at VDD, pbias_ab falls near or below VSS at ss_cold and M43 cuts off.
     - high
     - M43 and its replica in an n-well tied to their source. pbias_ab reads 0.468 V at ss_cold.
     - headroom at ss_cold (row pbias_ab); loop at ss_cold
   * - R7
     - The phase margin budget does not close at common mode VDD - 0.1 V (about 42 deg).
     - high
     - res_high_po nulling resistor in series with the Miller capacitors, output and mirror poles sized at both common-mode ends.
     - loop at every corner in 25 mV steps (row phase_margin)
   * - R8
     - Power-down leaves gp, gn and the zener output floating, and the reference diode keeps drawing.
     - medium
     - Switches pull gp to VDD, gn to VSS and zout to the low tail, and a series switch opens the reference path.
     - startup at every corner (rows startup_time, startup_supply_return, power_down_current)
   * - R9
     - The gm and zener_loop benches cannot give their figures without ports into the loop.
     - high
     - zout and zgate are ports of dorail_input, joined in dorail_opamp. gm is now read from the fold currents (case S2 below).
     - gm and zener_loop at every corner; pytest cases of the gm measurement
   * - R10
     - Common-mode steps of 0.2 V in the loop bench can miss the knees.
     - medium
     - The loop bench steps the common mode by 25 mV and ends exactly at VDD - 0.1 V.
     - loop at every corner

2 Second review of the plan
===========================

A second reading of the plan gave three more cases. Each was simulated with the shortest bench that shows it, and each is kept as a row of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At ss_cold the floating source stacks a standard V_SG, a standard V_GS and the V_DS of M41 M42 in one branch, which does not fit in 1.62 V, so I_F cannot flow.
     - high
     - M41 (PMOS) sources I_F into the bottom mirror's input and M42 (NMOS) sinks I_F from the top mirror's input, each in its own branch. At ss_cold M42 has 0.374 V of V_DS against 0.073 V of V_DSsat, and M41 0.925 V against 0.077 V.
     - headroom at every corner (row floating_source_margin)
   * - S2
     - gm read as open-loop gain times frequency falls with the output-stage gain near the rails, so a gm rise of 25% reads as 6%.
     - high
     - The gm bench reads the AC currents at the four fold ports of dorail_input through 0 V sources and divides their signed sum by the differential input.
     - gm at every corner (row gm_variation); pytest cases of the gm measurement
   * - S3
     - A dead amplifier whose output never moves reads a start-up time near zero, and the quiescent-current row has only a maximum.
     - medium
     - The startup bench starts the output at 0 V and prints settle_us only when the final output is within 20 mV of the input and the supply current is within 10% of the operating point's.
     - startup at every corner (rows startup_time, startup_final_error, startup_supply_return)
