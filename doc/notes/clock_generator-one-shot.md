# Clock generator: one-shot width below 2 d

## What failed

The one-shot's width comes from a chain of four NOR2 stages, two copies of a unit. In the first cut w was 0.89 ns at tt against 2 d = 1.0 ns.

## Cause

The copies did not carry the loads of a real unit. Their second stages had no OR input on them, and the first stage was driven by the strong clkr inverter, so the chain ran faster than two units.

## Fix

Every copy stage now carries a MOS gate load a little wider than a tap inverter (n and p at 0.64/0.15) and the same 1 fF wire estimate as a unit node. W is now 2.17 d at tt, 2.20 d at ss_cold and 2.20 d at ff_hot.
