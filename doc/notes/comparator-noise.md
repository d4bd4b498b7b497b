# Comparator noise

The comparator's noise comes from its preamplifier. While the strobe is on, the 36/0.3 um PMOS
input pair integrates its current difference onto intp and intn, and the latch commits once the
pull-ups that those nodes drive begin to turn off. Referred to the input, the preamplifier's
noise is averaged over that integration time T, so the variance goes as 1/((gm/ID) C V), where C
is the integrating node capacitance and V the swing that the latch needs. A weaker, longer
integration is quieter at no cost in energy, and we pay for it in decision time.

## How the estimate is made

ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure
is an estimate from `.noise`. sim/tb_comparator.sp makes it at each of the four common modes:

1. The transient at that common mode, sampled through the bootstrap switches onto the arrays,
   gives the top-plate common mode at the strobe and T. T runs from strobe_bar falling to the
   latch committing (the falling latch node passes vsupply/2) or to intp reaching vsupply/2,
   whichever comes first. Both mark the end of the integration only roughly, and taking the
   shorter makes the estimate err high.
2. The operating point is held at the integrating point. Clk is high and clks low, so the
   strobe is on, intp and intn are held at vsupply/4 through 1 H chokes, and a 1 ohm bypass from
   the input source holds the top plates at the measured common mode. In the transient the
   bypass is 1e15 ohm and the chokes carry only nanoamperes.
3. `.noise` of v(intp, intn) against the source on the inp side, 10 kHz to 100 GHz at 50 points
   a decade, gives the input-referred density S(f). The deck does not use KLU, which breaks
   `.noise`.
4. The variance is the integral of S(f) sinc²(π f T) over frequency, which is S/(2T) for a white
   density.

The estimate leaves out the latch's own noise, the noise of the DAC drivers and the reference on
the bottom plates, and the kT/C sampled onto the arrays, which the SNDR budget carries on its own
(0.03 mV). None of these is estimated here.

## Figures

Input-referred noise in mV rms, from `ngspice -b sim/tb_comparator.sp` with the `.lib` line set
to each corner. The columns are the nominal common modes, and at the strobe the top plates sit at
0.58, 0.29 to 0.30, 0.077 to 0.080 and 0.013 to 0.016 V.

| Corner | 0.6 V | 0.3 V | 0.075 V | 0.01 V | Budget |
|---|---|---|---|---|---|
| tt | 0.162 | 0.161 | 0.160 | 0.161 | 0.4 |
| ss_cold | 0.153 | 0.145 | 0.145 | 0.145 | 0.45 |
| ff_hot | 0.193 | 0.197 | 0.201 | 0.201 | 0.5 |

At 0.6 V common mode T is 1.19 ns at tt, 1.94 ns at ss_cold and 0.86 ns at ff_hot, and the
density at 100 MHz is 8.0, 9.7 and 7.9 nV/√Hz.

The estimates before these took T to intp reaching vsupply/2 alone. At tt and ss_cold the latch
commits before that (at ss_cold and 0.6 V, 1.94 ns against 2.99 ns), so those estimates were
optimistic there. They also drove the gates through an ideal switch and 500 ohm with the arrays
removed, rather than holding the top plates of the real arrays.

## History

The first preamplifier had a 3 um PMOS tail, fully on during the strobe, which let about 210 uA
through the input pair at 0.6 V common mode. Its estimate was 0.58 mV rms at tt, against the
0.4 mV budget. The pair sat in strong inversion (gm/ID about 4 from gmid_pfet.csv) and
integrated for only 0.15 ns. Narrowing the tail raised gm/ID and lengthened the integration, and
a longer tail then held the noise at ff_hot. The figures below are from the earlier form of the
testbench and the earlier definition of T, on the comparator of the time.

| Tail (W/L, um) | Noise tt (mV rms) | Noise ff_hot | Decision tt (ns) | Decision ff_hot |
|---|---|---|---|---|
| 3 / 0.15 | 0.58 | not run | 0.53 | not run |
| 1 / 0.15 | 0.46 | 0.64 | 0.64 | 0.51 |
| 1 / 0.30 | 0.34 | 0.47 | 0.79 | 0.65 |

We kept 1/0.3 um, and the tail became 2/0.3 um when the input pair and latch were resized for
mismatch (doc/notes/comparator-mismatch-offset.md).
