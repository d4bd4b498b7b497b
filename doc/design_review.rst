Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases by hand and ran no simulation. A second review of the plan, also by
reading only, added two cases (R2-1 and R2-2). Each finding is listed with the case that fails, its
severity, the fix that the design carries, and the bench that covers it. "Printed" means that the
bench prints the figure at every corner it runs; where a figure has no row, no limit is applied.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 30 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A pulse travelling the unit chain shrinks because only the second inverter of each unit sees
       the OR input. At w = 1.2 d it falls below d by the third unit, busy gaps, and an extra strobe
       advances the logic.
     - high
     - Each unit is two identical NOR2 stages, the first with a dummy load equal to the OR input and
       its wire. The one-shot gives w of at least 2 d.
     - convert_main prints pulse_u10_over_d (narrowest pulse leaving u10 over d) at every corner.
       The clock generator testbench prints it too. make crossings holds it to 1.1 at six
       crossings and over 20 mismatch samples at tt (rows u10_pulse and u10_pulse_mismatch).
   * - 2
     - An input within about 30 uV of a threshold at ss_cold raises both comparator outputs
       together, valid fires on an unresolved cmp, and both flops of a pair set.
     - high
     - The decision latch sets only on resolved outputs and holds cmp and its complement at the
       rails. Both flops of a pair share one clock, with D = cmp and not cmp.
     - ``make decision2`` bisects the whole converter at tt to within 1 uV of the decision-2
       threshold and prints how many of dp7 and dn7 are set, and the code. It runs outside CI;
       its result is in the README.
   * - 3
     - Clkr reaches the capture flops through about 0.35 ns while the same edge clears cmp in 0.25
       to 0.5 ns, so every decision can capture 0.
     - high
     - The decision latch holds cmp until the pulse leaves u1, w + d after clkr.
     - convert_main prints cmp_hold_ns, capture_ns and hold_margin_ns at every corner. The logic's
       flow timing of cmp is not built yet (pending).
   * - 4
     - A trim acting through the preamplifier over-corrects by 2 to 3 mV once the common mode falls
       below 75 mV, and its step changes threefold across corners.
     - high
     - Binary trim capacitors on the comparator inputs, switched at the sampling edge, so the shift
       is a capacitor ratio. The model will take one offset per decision.
     - comp_trim prints the offset after trim at 0.6, 0.3, 0.075 and 0.01 V common mode for every
       sample. convert_dc has DC points a few LSB from the midscale and quarter-scale transitions.
   * - 5
     - Ten clock gates and a thermometer clocked by every clkr put sar_logic and the clock
       generator at 61 to 67 uW in all against 65 uW.
     - high
     - Only the thermometer sees every clkr, each bit's flops are clocked once, there are no clock
       gates, and the units use minimum-width long-channel devices with no added load.
     - model_agree prints power_uw with its vdd and vref shares at tt.
   * - 6
     - With 1.5% top-plate parasitic the DAC spans only about 1.18 V, so an input at 0.99 of 1.2 V
       stops at code 1023 where the best-fit line expects about 1027.
     - medium
     - The top-plate parasitic is budgeted at 1.5%, the full scale is stated as 1.2 V x C/(C + Cp),
       and DC points stay within 0.97 of 1.2 V.
     - convert_dc prints full_scale_v at every corner. The datasheet is not written yet (pending).
   * - 7
     - At 4 MS/s the low phase of clks is 125 ns, which the first plan's last-bit time at ss_cold
       already fills, so done never comes.
     - medium
     - The last bit at ss_cold is budgeted at 100 ns, and the model carries the conversion time.
     - convert_dc and convert_main print last_bit_ns at every corner. The model's 4 MS/s figure is
       not built yet (pending).
   * - R2-1
     - The MSB strobe fires one gate after the edge that opens the sampling switch and switches the
       trim capacitors, so decision 1 sees only part of the trim shift. A search that watches the
       MSB then picks a code that is wrong for decisions 2 to 10.
     - high
     - The clock generator delays only the first clkc after clks falls (t_first), so the switch is
       open and the trim has settled before the MSB strobe.
     - convert_main prints first_strobe_ns. comp_trim takes the MSB offset at the normal strobe
       time and the lower common modes with a late strobe, so a trim that has not settled shows as
       a difference. make trim-extremes plants an offset that trim code 0 or 31 must meet, on a copy
       of the project, and runs the trim search and eight DC conversions at that code.
   * - R2-2
     - No bench drives the transistor switches with a fast input, so a bootstrap switch giving
       -45 dBc near Nyquist would pass every DC and slow-sine bench while the model still reports
       about 58 dB.
     - high
     - A near-Nyquist coherent sine is sampled through both switches onto the arrays at each corner,
       and the measured sampling error feeds the model's input.
     - The sampling bench holds a coherent -1 dBFS sine at 0.94 of Nyquist through both switches on
       the arrays at every corner, and the project's own row sampling_sndr holds its SNDR to the
       70 dB that the budget allows. Its use in model_sndr waits for the model (pending).

Mismatch runs found one more fault that the reviews did not: the first comparator committed its
latch before the preamplifier had gain, so its offset under mismatch exceeded the trim range on
every sample. The comparator was resized (doc/notes), and comp_trim's mismatch samples cover it.
