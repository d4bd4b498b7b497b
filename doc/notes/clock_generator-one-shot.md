# Clock generator: one-shot width below 2 d

## What failed

The one-shot's width comes from a chain of four NOR2 stages, two copies of a unit. In the first cut w was 0.89 ns at tt against 2 d = 1.0 ns.

## Cause

The copies did not carry the loads of a real unit. Their second stages had no OR input on them, and the first stage was driven by the strong clkr inverter, so the chain ran faster than two units.

## Fix

Every copy stage now carries a MOS gate load a little wider than a tap inverter (n and p at 0.64/0.15) and the same 1 fF wire estimate as a unit node. W is now 2.17 d at tt, 2.20 d at ss_cold and 2.20 d at ff_hot.

## Later change

The one-shot is now built from two instances of the delay unit itself, as the layout draws it, instead of stages with their own gate loads. With the unit alone w fell to 2.05 d at tt and ss_cold, because the second copy drives only the light NAND input into shot_b. That copy's output now also carries the gates of a next unit, as u10 does. In the clock generator testbench, driven by the comparator itself (`ngspice -b sim/tb_clock_generator.sp` at tt, ss_cold and ff_hot), w is 2.33 d, 2.35 d and 2.35 d, and the pulse leaves u10 at 2.42 d, 2.49 d and 2.40 d.
