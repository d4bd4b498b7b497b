# Comparator noise against the tail current

## What failed

The first preamplifier had a 3 um PMOS tail, fully on during the strobe, which let about 210 uA through the input pair at 0.6 V common mode. The .noise estimate of the input-referred noise was 0.58 mV rms at tt, against a budget of 0.4 mV.

## Cause

For an integrating preamplifier the input-referred variance goes as 1/((gm/ID) C V), where C is the integrating node capacitance and V the swing that the latch needs. The energy is set by C, not by the current. With the wide tail the pair sat in strong inversion (gm/ID about 4 from gmid_pfet.csv) and integrated for only 0.15 ns.

## Fix

The tail was narrowed, which raises gm/ID and lengthens the integration at no energy cost, and then made longer to hold the noise at ff_hot. The price is decision time.

| Tail (W/L, um) | Noise tt (mV rms) | Noise ff_hot | Decision tt (ns) | Decision ff_hot |
|---|---|---|---|---|
| 3 / 0.15 | 0.58 | not run | 0.53 | not run |
| 1 / 0.15 | 0.46 | 0.64 | 0.64 | 0.51 |
| 1 / 0.30 | 0.34 | 0.47 | 0.79 | 0.65 |

We kept 1 / 0.3 um. All noise figures are estimates from .noise. The preamplifier is held at its integrating point, its input noise density is weighted by sinc² over the integration time measured in the transient (strobe to an integrating node at vdd/2), and the latch's own noise is not included.
