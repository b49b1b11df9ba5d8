# Phase XOR losing its short pulses

The XOR's output must carry two pulses per carrier period, each about a quarter period (104 ps) wide, at full swing into the detector's 2.2 k and 4 pF first section. Its high time should then move by 2 ps for each picosecond of delay on either input.

## Static core

The first cut had a static XOR and XNOR whose every pull-up and pull-down path was a stack of two 2/4 devices, and a 2/4 output inverter. Into 2.2 k the output reached about 49 % of the swing at tt. Doubling the core to 4/8 and adding a 3/6 then 16/32 output buffer did not help. In a transient with both half bridges calibrating at tt (schematic) the core node peaked near 1.45 V and missed the buffer threshold on some edges, and in bench xor_sign at ss the output did not toggle at all. Each core node carries the drains of sixteen devices and pulls up through two series pfets, so its time constant is close to the pulse width.

## Pass-gate core

The core is now two transmission-gate muxes in parallel on each output, one selected by `a` and one by `b`. They always agree, so they do not fight, and both inputs drive the same gates and the same pass sources. The tap drivers then charge the core node directly, through one transmission gate. The output buffers are 6/12 then 16/32.

In bench xor_sign (schematic) the detector's decision now flips with the sign of a 5 ps skew at tt, ss and ff. With no added delay the high time is 213 ps at tt, 133 ps at ss and 210 ps at ff, and the swing is 1.02, 0.94 and 1.03 of the supply.

## Still open

The slope against input delay is not 2. At ff a 10 ps delay on either input moves the high time by 3.8 ps per ps, at tt the run with `a` 10 ps early measures 606 ps against 147 ps with it 10 ps late, and at ss those runs do not toggle. The taps are not at 50 % duty (53.6 % at tt, 50.4 % at ss and 55.3 % at ff at half supply in bench half_bridge_load), so the two gaps between the I and Q edges differ, and a 10 ps shift leaves one gap near 60 ps. The output buffers swallow a 60 ps gap, so one pulse merges with the next. Faster output buffers, or taps nearer 50 % duty, are the next steps.
