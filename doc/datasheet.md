# D-band upconverter macro, SG13G2

The macro upconverts a 2 GHz differential IF to 138 GHz with a 140 GHz LO and delivers the RF single-ended into 50 ohm. It is a balanced double-mixing cascode of npn13G2 HBTs on IHP SG13G2. The IF and the LO both drive the bases of the common-emitter pair T1/T2, and the common-base pair T3/T4 mixes the currents it receives at its emitters a second time. The LO arrives at both bases in phase and the IF in antiphase, so the wanted product is differential at the T3/T4 collectors and the LO is common mode there. A series-resonant trap at the T3/T4 collectors takes the common-mode LO, and a centre-tapped output balun turns the differential RF into the single-ended port. EN powers the macro down between TDD bursts, and a wake-up timer raises READY once the gain has settled after EN rises.

The core (T1 to T4, both biases, the power-down switches and the supply decoupling) is drawn, and every figure below that says "extracted" was simulated with its extracted netlist and the estimated inductance of its drawn routes: at its pins (7.0 pH on each base lead, 8.4 pH on each coll and out lead, 7.8 pH on each emit lead) and between the T3/T4 bases and their tie plates (0.34 pH a plate). The IF port, the LO splitter, the common-mode trap and the output balun are schematic blocks whose inductors, lines and transformer are lumped models with a Q of 15. The out leads count as the first part of the balun's primary.

## Block diagram

```
              if_port                          core (drawn, every pin pair on its axis)                   cm_trap   output_balun
IFP o--||--+--RM--L--+--L--+--Lb--o base_p  T1 coll_p --Lc--line--Le-- emit_p T3 out_p --+--Lo--+
IFN o--||--+--RM--L--+--L--+--Lb--o base_n  T2 coll_n --Lc--line--Le-- emit_n T4 out_n --+--Lo--+== balun == C == o RF
           vbias     C     |                T3/T4 bases tied by 7 plates over the array  |          centre tap: 1.5 pF and 20 pH
LO  o--C--+--C-------------+ (to p and n)   tie --50 ohm-- vcas, C4 + 20 ohm     2 x 20 fF, 32 pH    to GND, 200 pH feed from VCC
          L                                 Lb, Lc, Le, Lo: the drawn routes
VCC, VDDL o-- 0.5 ohm, 1 nH (the benches' supply network) --> core: 2.4 pF, and 10 pF with 7 ohm, on VCC
EN, CLK o--> wake_timer --> READY    EN --> level shifter --> bias switches and clamps (VCC domain)
```

![Drawn core](core_layout.png)

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| IFP, IFN | in | 2 GHz, -20 dBm available | 50 ohm each leg, 100 ohm differential, AC-coupled on chip |
| LO | in | 140 GHz, 4 dBm available | single-ended, 50 ohm, DC-blocked on chip |
| RF | out | 138 GHz (f_LO - f_IF) | single-ended into 50 ohm, DC-blocked on chip |
| EN | in | 1.2 V CMOS, from a logic gate, with edges as sharp as the benches' 75 ps | high runs the macro, low powers it down and clears the timer. EN is held low until VCC and VDDL are up, because the timer has no power-on reset and EN low is what clears it. |
| CLK | in | 1.2 V CMOS, 200 MHz | wake-up timer clock, may stop while EN is low |
| READY | out | 1.2 V CMOS | high from the third CLK edge after EN rises |
| VCC | supply | 2.4 to 2.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| GND | supply | 0 V | |

## Operating conditions

| Condition | Value |
|---|---|
| Analog supply VCC | 2.4 to 2.6 V |
| Logic supply VDDL | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| LO | 140 GHz, 4 dBm available from 50 ohm |
| IF | 2 GHz, -20 dBm available from 100 ohm differential for the small-signal figures |
| CLK | 200 MHz, stopped or running while EN is low |
| RF load | 50 ohm |
| Supply network, each of VCC and VDDL | 0.5 ohm and 1 nH in series from a stiff source |
| Supply order | VDDL is up whenever VCC is. With VDDL at 0 V the level shifter leaves the bias on whatever EN is. |
| EN at power-up | EN is held low until VCC and VDDL are up, because the timer has no power-on reset and EN low is what clears it. |

The supply network stands for one bond wire of about 1 mm with its pad (1 nH) and the chip's grid from the pad to the macro, and every bench feeds the macro through it. The core carries its own decoupling sized against it: 2.4 pF for the class-B current pulses, and 10 pF in series with 7 ohm, which damps the 3.3 GHz resonance that the 2.4 pF alone would make with the wire. The supply's impedance at the macro then stays under 20 ohm at every frequency, against 450 ohm at 3.3 GHz without the damped capacitor. A package with more inductance than this needs more decoupling outside the macro. GND is the reference of every port and is taken as ideal.

The corners used throughout are tt (typical process, 2.5 V, 27 C), ss_cold (slow MOS, worst-case HBT and passives, 2.4 V, -40 C) and ff_hot (fast MOS, best-case HBT and passives, 2.6 V, 85 C).

## Performance

Every figure comes from `.ci/run` of commit 775cfe4 in a clean clone on this machine, which ran `signoff run` on both configurations. "Extracted" means the core was simulated from the netlist extracted from its drawn layout (capacitance only) with its estimated routes, and the port blocks on their schematics. The loop margin stays on the schematic because the loop is opened inside the core, and the model's figures come from the Verilog-A model fitted at each corner. The small-signal drive is -20 dBm of IF and 4 dBm of LO at 140 GHz, with the RF port loaded by 50 ohm.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion gain, 2 GHz to 138 GHz | at least 3 dB at tt, 0 dB at every corner | 6.98 dB | 5.97 dB | 7.33 dB | extracted |
| Image at 142 GHz | | -13.65 dBm | -14.99 dBm | -12.55 dBm | extracted |
| Wanted tone at 138 GHz | | -13.02 dBm | -14.03 dBm | -12.67 dBm | extracted |
| LO at the RF port, worst of 20 mismatch samples | at most -25 dBm | -34.37 dBm | -34.12 dBm | -29.88 dBm | extracted |
| LO at the RF port, no mismatch | | -44.10 dBm | -41.55 dBm | -37.92 dBm | extracted |
| LO at the RF port, no mismatch, balun 0.5 dB and 5 deg out of balance | at most -35 dBm, our own | -43.21 dBm | -40.11 dBm | -37.47 dBm | extracted |
| DC power, LO on | at most 60 mW at tt | 38.8 mW | 33.7 mW | 43.8 mW | extracted |
| Output 1-dB compression point | at least -6 dBm | -0.46 dBm | -2.90 dBm | 1.84 dBm | extracted |
| RF 3-dB band, IF at 2 GHz, LO swept | at least 20 GHz wide, holding 140 GHz | 126.9 to 149.8 GHz | | | extracted |
| Largest common-emitter VCE over the IF drive sweep | at most 1.6 V | 1.17 V | 1.03 V | 1.33 V | extracted |
| Bias loop phase margin | at least 45 deg | 66.7 deg | 63.9 deg | 69.3 deg | schematic |
| Common-mode ringing 0.3 ns after a kick at the T3/T4 emitters, LO on | at most -20 dB, our own | -47.7 dB | -44.2 dB | -40.4 dB | extracted |
| Remixing gain over a copy with an IF trap between the pairs (stretch) | at least 4 dB | 0.79 dB | | | extracted, missed |

The macro is a double-sideband upconverter. The product of the IF and the LO puts the 142 GHz image on the RF port about as strongly as the wanted 138 GHz tone, so a filter after the macro, or an I/Q pair of macros, must select the sideband.

![Gain against RF frequency](plots/gain_vs_rf.png)

![Output power and gain against IF power](plots/power_vs_if.png)

## Port match

The ports bench drives the macro at the small-signal drive and reads each port's reflection from its voltage and the open-circuit voltage of its source. The IF is read differentially against 100 ohm and the LO against 50 ohm. The RF port is probed at 138 GHz from its 50 ohm load with the IF off and the LO on, because the converted tone lands on the probe's frequency.

| Port | Frequency | tt | ss_cold | ff_hot | Limit of our own | Source |
|---|---|---|---|---|---|---|
| IF, differential | 2 GHz | -10.7 dB | -9.8 dB | -11.6 dB | at most -10 dB at tt | extracted |
| LO | 140 GHz | -15.1 dB | -27.7 dB | -7.9 dB | at most -10 dB at tt | extracted |
| RF | 138 GHz | -18.7 dB | -10.9 dB | -10.5 dB | at most -10 dB at tt | extracted |

The tt column comes from the CI run above, where the matches are held. The ss_cold and ff_hot columns are `signoff sim` runs of the ports bench at commit a1835bd, with the same port blocks, which no row holds yet. The ports are to be matched once at every corner, and the crossings have not been repeated on the redrawn core ([Recorded runs](runs.md), Crossings, for the core before it).

## Power-down and wake-up

With EN low, the bias switches clamp every bias node and the macro draws 0.039 uA at tt and 85 C with the clock stopped and the LO and IF still applied (limit 2 uA). When EN rises, the fast-charge path brings the biases up and the gain comes within 1 dB of its final value in 6.00 ns at ss_cold (limit 20 ns). The wake-up timer synchronises EN with two flops and raises READY on the third CLK edge after EN, which is 10 to 15 ns after EN at 200 MHz. The READY figures hold for EN edges like the benches' 75 ps ramps. A slow EN edge starts the timer before the bias switches on, and READY can then rise before the gain has settled. EN low clears the timer at once, without a clock edge.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| EN to gain within 1 dB, worse of two bursts | at most 20 ns at ss_cold | 5.25 ns | 6.00 ns | 4.75 ns | extracted |
| READY less the settled gain, EN just before a CLK edge | at least 0 ns | 4.92 ns | 4.20 ns | 5.40 ns | extracted |
| EN to READY, EN just after a CLK edge | at most 20 ns, our own | 15.05 ns | 15.08 ns | 15.03 ns | extracted |
| Largest common-emitter VCE, power-down through wake-up | at most 1.6 V | 1.02 V | 0.92 V | 1.12 V | extracted |
| Power-down current at 85 C | at most 2 uA | 0.039 uA | 0.055 uA | 0.027 uA | extracted |

![Gain through wake-up](plots/wake_gain.png)

The timer's own bench runs 300 EN bursts of random length in Icarus against a model of the analog that settles 6.3 ns after EN. Two thirds of the EN edges fall a few picoseconds to a few hundred picoseconds before or after a CLK edge, and the rest anywhere in the period. It found 0 failed checks, and the reset test found 0 unknown outputs after EN fell. Through the OpenROAD flow scripts at 200 MHz with a 5 % derate, with our own power grid and the fill placed before detailed routing, the timer routes with 0 violations, and its worst slacks are 3.21 ns (setup) and 0.38 ns (hold) at the slow corner and 3.61 ns and 0.13 ns at the fast corner.

## Behavioural model

`model/upconverter.va` stands in for the macro's analog pins in system simulations (its equations and parameters are in [Behavioural model](../model/README.md)). It is a compressive transconductance mixer with the IF and LO port admittances, the LO leakage at the RF port, a 50 ohm RF port and EN, and its parameters are fitted at each corner by the model bench from transistor runs of the macro at three IF drives: -20 dBm, one about 0.75 dB into compression, and one halfway between them in dB, which is kept out of the fit.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model gain less the transistors', largest of the three drives | at most 1 dB | 0.052 dB | 0.044 dB | 0.158 dB |
| Model output 1-dB compression point (transistors' in the table above) | at least -6 dBm at tt, our own | 1.48 dBm | -1.31 dBm | 2.56 dBm |
| Model OIP3, two IF tones at 2.0 and 2.1 GHz (stretch) | at least 4 dBm | 11.4 dBm | 8.6 dBm | 12.6 dBm |

At the two fitted drives the model meets the transistors by construction, so the largest of the three errors comes from the drive kept out of the fit, which is the real test of its shape. A tanh compresses more gently than the transistors, so the model's 1-dB point reads higher than the compress bench's, and its OIP3 should be taken as optimistic by about as much.

![Two-tone spectrum from the model](plots/two_tone.png)

## What was not measured

- Noise. ngspice has no periodic noise analysis, and the devices are silent in transient, so the macro's noise figure was not simulated.
- OIP3 on the transistors. The two-tone test needs a 10 ns window of whole periods of the tone spacing, which is too long for CI at transistor level, so it runs on the model only.
- The passives in EM. The trap, the balun, the port blocks and the leads that return the common-mode LO to the emitter ground are lumped estimates, and the LO at the RF port depends most on the 20 pH taken for the centre tap's lead (-37.9 dBm at ff_hot with it, -48.2 dBm without it).
- The timer's layout. It went through the OpenROAD flow for timing and routing, but the flow's LVS does not run as installed, and its GDS was not checked by DRC or merged with the core.
- The lumped passives. The inductors, lines and transformer are models with a Q of 15, not drawn or extracted structures.
- The routes' inductance beyond the formula. The drawn routes' inductance is estimated from their geometry, without mutual inductance or via stacks, and no EM solver has checked it yet.
- The ground's inductance. Every bench takes the ground as one ideal node.
- Crossings of process, supply and temperature beyond the three corners. They were run once outside CI (*Recorded runs*, Crossings), on the core before it was redrawn with its routes, and not yet repeated on this one.

The plots are generated by `tools/plots.py` (`make plots`) from the logs of the same run.
