# D-band upconverter macro, SG13G2

The macro upconverts a 2 GHz differential IF to 138 GHz with a 140 GHz LO and delivers the RF single-ended into 50 ohm. It is a balanced double-mixing cascode of npn13G2 HBTs on IHP SG13G2. The IF and the LO both drive the bases of the common-emitter pair T1/T2, and the common-base pair T3/T4 mixes the currents it receives at its emitters a second time. The LO arrives at both bases in phase and the IF in antiphase, so the wanted product is differential at the T3/T4 collectors and the LO is common mode there. A centre-tapped output balun turns the differential RF into the single-ended port and returns the common-mode LO through a series resonance at its centre tap. EN powers the macro down between TDD bursts, and a wake-up timer raises READY once the gain has settled after EN rises.

The core (T1 to T4, both biases, the power-down switches and the supply decoupling) is drawn and every figure below that says "extracted" was simulated with its extracted netlist. The IF port, the LO splitter and the output balun are schematic blocks whose inductors, lines and transformer are lumped models with a Q of 15.

## Block diagram

```
              if_port                     core (drawn)                                   output_balun
IFP o--||--+--RM--L--+--L--o base_p  T1 coll_p --line-- emit_p T3 out_p --+
IFN o--||--+--RM--L--+--L--o base_n  T2 coll_n --line-- emit_n T4 out_n --+== balun == C == o RF
           vbias     C               T3/T4 bases tied, 600 fF at the tie        centre tap: 444 fF to GND,
LO  o--C--+--C--o base_p             tie --20 pH route-- vcas, C4 + 20 ohm       200 pH feed from VCC
          L  +--C--o base_n          lo_splitter: C-L-C high-pass, last C split per base
EN, CLK o--> wake_timer --> READY    EN --> level shifter --> bias switches and clamps (VCC domain)
```

![Drawn core](core_layout.png)

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| IFP, IFN | in | 2 GHz, -20 dBm available | 50 ohm each leg, 100 ohm differential, AC-coupled on chip |
| LO | in | 140 GHz, 4 dBm available | single-ended, 50 ohm, DC-blocked on chip |
| RF | out | 138 GHz (f_LO - f_IF) | single-ended into 50 ohm, DC-blocked on chip |
| EN | in | 1.2 V CMOS | high runs the macro, low powers it down and clears the timer |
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

The corners used throughout are tt (typical process, 2.5 V, 27 C), ss_cold (slow MOS, worst-case HBT and passives, 2.4 V, -40 C) and ff_hot (fast MOS, best-case HBT and passives, 2.6 V, 85 C).

## Performance

Every figure comes from `.ci/run` of commit 1c299ff in a clean clone on this machine, which ran `signoff run` on both configurations. "Extracted" means the core was simulated from the netlist extracted from its drawn layout (capacitance only), with the port blocks on their schematics. The loop margin stays on the schematic because the loop is opened inside the core, and the model's figures come from the Verilog-A model fitted at each corner. The small-signal drive is -20 dBm of IF and 4 dBm of LO at 140 GHz, with the RF port loaded by 50 ohm.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion gain, 2 GHz to 138 GHz | at least 3 dB at tt, 0 dB at every corner | 8.10 dB | 7.50 dB | 8.52 dB | extracted |
| Image at 142 GHz | | -12.24 dBm | -13.09 dBm | -11.42 dBm | extracted |
| Wanted tone at 138 GHz | | -11.90 dBm | -12.50 dBm | -11.48 dBm | extracted |
| LO at the RF port, worst of 20 mismatch samples | at most -25 dBm | -28.17 dBm | -30.76 dBm | -25.74 dBm | extracted |
| LO at the RF port, no mismatch | | -50.27 dBm | -53.37 dBm | -46.13 dBm | extracted |
| DC power, LO on | at most 60 mW at tt | 37.3 mW | 31.5 mW | 46.4 mW | extracted |
| Output 1-dB compression point | at least -6 dBm | -0.38 dBm | -2.59 dBm | 1.78 dBm | extracted |
| RF 3-dB band, IF at 2 GHz, LO swept | at least 20 GHz wide, holding 140 GHz | 121.6 to 155.4 GHz | | | extracted |
| Largest common-emitter VCE over the IF drive sweep | at most 1.6 V | 1.28 V | 1.10 V | 1.49 V | extracted |
| Bias loop phase margin | at least 45 deg | 70.2 deg | 66.8 deg | 73.5 deg | schematic |
| Remixing gain over a copy with an IF trap between the pairs (stretch) | at least 4 dB | 1.34 dB | | | extracted, missed |

The macro is a double-sideband upconverter. The product of the IF and the LO puts the 142 GHz image on the RF port about as strongly as the wanted 138 GHz tone, so a filter after the macro, or an I/Q pair of macros, must select the sideband.

![Gain against RF frequency](plots/gain_vs_rf.png)

![Output power and gain against IF power](plots/power_vs_if.png)

## Port match

The ports bench drives the macro at the small-signal drive and reads each port's reflection from its voltage and the open-circuit voltage of its source. The IF is read differentially against 100 ohm and the LO against 50 ohm. The RF port is probed at 138 GHz from its 50 ohm load with the IF off and the LO on, because the converted tone lands on the probe's frequency.

| Port | Frequency | Reflection at tt | Limit of our own | Source |
|---|---|---|---|---|
| IF, differential | 2 GHz | -10.4 dB | at most -10 dB | extracted |
| LO | 140 GHz | -11.6 dB | at most -10 dB | extracted |
| RF | 138 GHz | -13.3 dB | at most -10 dB | extracted |

The matches are held at tt only. At the crossings at -40 C with 2.6 V the LO match reads -9.8 dB with slow NMOS and fast PMOS, and the RF match -7.0 dB with fast devices ([Recorded runs](runs.md), Crossings), so the ports do not yet keep -10 dB over the whole range.

## Power-down and wake-up

With EN low, the bias switches clamp every bias node and the macro draws 0.015 uA at tt and 85 C with the clock stopped and the LO and IF still applied (limit 2 uA). When EN rises, the fast-charge path brings the biases up and the gain comes within 1 dB of its final value in 6.25 ns at ss_cold (limit 20 ns). The wake-up timer synchronises EN with two flops and raises READY on the third CLK edge after EN, which is 10 to 15 ns after EN at 200 MHz. EN low clears the timer at once, without a clock edge.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| EN to gain within 1 dB, worse of two bursts | at most 20 ns at ss_cold | 5.50 ns | 6.25 ns | 4.75 ns | extracted |
| READY less the settled gain, EN just before a CLK edge | at least 0 ns | 4.67 ns | 3.95 ns | 5.40 ns | extracted |
| EN to READY, EN just after a CLK edge | at most 20 ns, our own | 15.05 ns | 15.08 ns | 15.03 ns | extracted |
| Largest common-emitter VCE, power-down through wake-up | at most 1.6 V | 1.12 V | 0.99 V | 1.26 V | extracted |
| Power-down current at 85 C | at most 2 uA | 0.015 uA | 0.019 uA | 0.011 uA | extracted |

![Gain through wake-up](plots/wake_gain.png)

The timer's own bench runs 300 EN bursts of random length in Icarus against a model of the analog that settles 6.3 ns after EN. Two thirds of the EN edges fall a few picoseconds to a few hundred picoseconds before or after a CLK edge, and the rest anywhere in the period. It found 0 failed checks, and the reset test found 0 unknown outputs after EN fell. Through the OpenROAD flow scripts at 200 MHz with a 5 % derate, with our own power grid and the fill placed before detailed routing, the timer routes with 0 violations, and its worst slacks are 3.21 ns (setup) and 0.38 ns (hold) at the slow corner and 3.61 ns and 0.13 ns at the fast corner.

## Behavioural model

`model/upconverter.va` stands in for the macro's analog pins in system simulations (its equations and parameters are in [Behavioural model](../model/README.md)). It is a compressive transconductance mixer with the IF and LO port admittances, the LO leakage at the RF port, a 50 ohm RF port and EN, and its parameters are fitted at each corner by the model bench from transistor runs of the macro at three IF drives: -20 dBm, one about 0.75 dB into compression, and one halfway between them in dB, which is kept out of the fit.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model gain less the transistors', largest of the three drives | at most 1 dB | 0.082 dB | 0.091 dB | 0.124 dB |
| Model output 1-dB compression point (transistors' in the table above) | at least -6 dBm at tt, our own | 0.35 dBm | -2.12 dBm | 2.78 dBm |
| Model OIP3, two IF tones at 2.0 and 2.1 GHz (stretch) | at least 4 dBm | 10.2 dBm | 7.7 dBm | 12.8 dBm |

At the two fitted drives the model meets the transistors by construction, so the largest of the three errors comes from the drive kept out of the fit, which is the real test of its shape. A tanh compresses more gently than the transistors, so the model's 1-dB point reads higher than the compress bench's, and its OIP3 should be taken as optimistic by about as much.

![Two-tone spectrum from the model](plots/two_tone.png)

## What was not measured

- Noise. ngspice has no periodic noise analysis, and the devices are silent in transient, so the macro's noise figure was not simulated.
- OIP3 on the transistors. The two-tone test needs a 10 ns window of whole periods of the tone spacing, which is too long for CI at transistor level, so it runs on the model only.
- The timer's layout. It went through the OpenROAD flow for timing and routing, but the flow's LVS does not run as installed, and its GDS was not checked by DRC or merged with the core.
- The lumped passives. The inductors, lines and transformer are models with a Q of 15, not drawn or extracted structures.
- Crossings of process, supply and temperature beyond the three corners. They were run once outside CI (*Recorded runs*, Crossings), every bench at the cold end with high supply on this revision and the shortest benches at the other crossings on an earlier one.

The plots are generated by `tools/plots.py` (`make plots`) from the logs of the same run.
