wake: from operation into a long power-down, then two EN bursts 2 ns apart, the LO on around the gain traces

.include ../circuits/upconverter.sp
.include stimulus.sp

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter

* LO on from lo_lead before each EN rise to the end of that burst's gain
* trace. It is off in operation, in power-down and while the timer counts
* towards READY, where no gain is read and ngspice can take long steps. The
* LO-on steady state, where vcas and the collectors peak, comes from the
* settled run. WAKE_LO_HELD=1 keeps the LO on from early power-down to the end
* of burst 2's trace, which shows how far the gaps move the wake-up figures.
vlo1 logate1 0 pwl(0 0 {en1-lo_lead-50p} 0 {en1-lo_lead} 1 {lo1_off} 1 {lo1_off+50p} 0)
vlo2 logate2 0 pwl(0 0 {en2-lo_lead-50p} 0 {en2-lo_lead} 1 {lo2_off} 1 {lo2_off+50p} 0)
blogate logate 0 v = min(1, v(logate1) + v(logate2))

* EN high at the operating point, low from 0.2 ns, then two bursts 2 ns
* apart. The first rises from en1 and crosses mid-rail 60 ps before the CLK
* edge at edge1, which gives the earliest READY. The second rises from en2 and
* crosses 60 ps after the CLK edge at edge2, so the timer waits a whole period
* more and READY comes at its latest.
ven sen 0 pwl(0 {vddl} 0.2n {vddl} 0.275n 0
+ {en1} 0 {en1+75p} {vddl} {edge2-2.06n} {vddl} {edge2-1.985n} 0
+ {en2} 0 {en2+75p} {vddl})

* CLK at 200 MHz, as a function of time so that its corners set no
* breakpoints. A step cut to land on the corner 2.5 ns after EN stalled the
* mirror's reference pair at ff_cold_highv (timestep too small). The guard
* corners of the bench keep the steps short at each edge.
bclkrun clkrun 0 v = {vddl} * max(0, min(1, min((time - 5n * floor(time / 5n)) / 75p,
+ (2.575n - time + 5n * floor(time / 5n)) / 75p)))

* CLK stopped while EN is low. The gate moves while the clock is low, but for
* the first stop, which ends the first high phase 0.15 ns after EN falls into
* power-down.
vclkgate clkgate 0 pwl(0 1 0.35n 1 0.425n 0 {edge1-500p} 0 {edge1-450p} 1
+ {edge2-2.1n} 1 {edge2-2.05n} 0 {edge2-500p} 0 {edge2-450p} 1)

.end
