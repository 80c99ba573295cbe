* Ideal chopper phases in place of the kit-cell chop driver, for benches/flicker_transient.sp
.subckt chop_driver chop straight crossed vdd vss

* Chopped, the phases change every 10 us from 5 us on, as chop from the logic would at every rising
* edge of the 100 kHz clock, and chop itself is left alone. Each edge takes 1 ns and the rising phase
* starts where the falling one reaches 0 V. Every corner of a source is a breakpoint that restarts
* the time step, so three corners per change cost less than the usual four.
.if (chopped == 1)
vstraight straight vss pulse({vdd} 0 5u 1n 1n 10u 20u)
vcrossed crossed vss pulse(0 {vdd} 5.001u 1n 1n 9.998u 20u)
.else
vstraight straight vss {vdd}
vcrossed crossed vss 0
.endif

.ends chop_driver
