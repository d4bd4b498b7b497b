# Comparator energy above its share

## What failed

The comparator's share of the power budget is about 6 uW at tt and 2 MS/s, which allows about 300 fJ per decision with ten decisions a conversion. The first cut drew 11.6 uW (about 450 fJ a decision).

## Cause

Most of the energy does not depend on the current. Each decision charges both integrating nodes to vdd, moves one latch node and one output (about 20 fF of decision-latch input) through a full swing, and toggles the strobe drivers. By hand estimate the outputs take about 80 fJ, the integrating nodes about 150 fJ and the clock drivers about 50 fJ, and the rest is latch crowbar current at the strobe. The first bench also counted the clk pin toggling during the sampling phase as idle power, which does not happen in the converter because clkc stays low while clks is high.

## Fix and what is left

The strobe drivers were cut to near-minimum size and the idle power is now taken with clk held low, which brought the figure to 7.7 uW. The later fixes for noise and for the latch polarity (longer tail, wider pull-ups) moved it back to about 8.2 uW at tt. That was still above the 6 uW share, though the converter's 50 uW aim leaves room against the specification's 65 uW. The larger devices that the offset needed then nearly doubled it. Narrowing the input pair would save energy but raise the noise at ff_hot above 0.5 mV, so we left it.

The first three rows below are from the comparator testbench of the time, which sampled through ideal switches onto ideal capacitors. The last is from `ngspice -b sim/tb_comparator.sp` as it is now, sampled through the bootstrap switches onto the arrays. It counts the comparator's own supply and reference pins over one sample and ten decisions at 0.3 V common mode, through the return to tracking, plus its idle power for the rest of the 500 ns period.

| Version | Energy per decision, tt (fJ) | Power at 2 MS/s, tt (uW) |
|---|---|---|
| First cut | 448 | 11.6 |
| Small strobe drivers | 386 | 7.7 |
| Before the mismatch fix | 410 | 8.2 |
| Sized for mismatch (see the note on the offset) | 701 | 14.0 |

The same bench gives 11.3 uW at ss_cold and 19.0 uW at ff_hot. Of the 7.01 pJ a conversion at tt, 0.25 pJ is drawn from vref by the trim plates.
