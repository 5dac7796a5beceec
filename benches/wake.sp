wake: from operation into a long power-down, then two EN bursts 2 ns apart, the LO on around the gain traces

.include ../circuits/upconverter.sp

xdut ifp ifn lo rf en clk ready vcc vddl 0 upconverter

* Supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* IF on throughout, each leg from 50 ohm
vifp sifp 0 dc 0 sin(0 {sqrt(0.2*10**(pif/10))} {fif} 0 0 0)
vifn sifn 0 dc 0 sin(0 {sqrt(0.2*10**(pif/10))} {fif} 0 0 180)
rifp sifp ifp 50
rifn sifn ifn 50

* LO from 50 ohm, on from lo_lead before each EN rise to the end of that
* burst's gain trace. It is off in operation, in power-down and while the timer
* counts towards READY, where no gain is read and ngspice can take long steps.
* The LO-on steady state, where vcas and the collectors peak, comes from the
* settled run. WAKE_LO_HELD=1 keeps the LO on from early power-down to the end
* of burst 2's trace, which shows how far the gaps move the wake-up figures.
vlosine losine 0 dc 0 sin(0 {sqrt(0.4*10**(plo/10))} {flo} 0 0 0)
vlo1 logate1 0 pwl(0 0 {en1-lo_lead-50p} 0 {en1-lo_lead} 1 {lo1_off} 1 {lo1_off+50p} 0)
vlo2 logate2 0 pwl(0 0 {en2-lo_lead-50p} 0 {en2-lo_lead} 1 {lo2_off} 1 {lo2_off+50p} 0)
blo slo 0 v = v(losine) * min(1, v(logate1) + v(logate2))
rlo slo lo 50

* EN from 100 ohm: high at the operating point, low from 0.2 ns, then two
* bursts 2 ns apart. The first rises from en1 and crosses mid-rail 60 ps before
* the CLK edge at edge1, which gives the earliest READY. The second rises from
* en2 and crosses 60 ps after the CLK edge at edge2, so the timer waits a whole
* period more and READY comes at its latest.
ven sen 0 pwl(0 {vddl} 0.2n {vddl} 0.275n 0
+ {en1} 0 {en1+75p} {vddl} {edge2-2.06n} {vddl} {edge2-1.985n} 0
+ {en2} 0 {en2+75p} {vddl})
ren sen en 100

* CLK at 200 MHz from 50 ohm, stopped while EN is low. The gate moves while
* the clock is low, but for the first stop, which ends the first high phase
* 0.15 ns after EN falls into power-down.
vclkrun clkrun 0 pulse(0 {vddl} 0 75p 75p 2.425n 5n)
vclkgate clkgate 0 pwl(0 1 0.35n 1 0.425n 0 {edge1-500p} 0 {edge1-450p} 1
+ {edge2-2.1n} 1 {edge2-2.05n} 0 {edge2-500p} 0 {edge2-450p} 1)
bclk sclk 0 v = v(clkrun) * v(clkgate)
rclk sclk clk 50

* Loads
rrf rf 0 50
cready ready 0 5f $ one gate of the receiving logic

.end
