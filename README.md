# D-band upconverter macro

This is a hard macro for a 130 to 150 GHz backhaul transmitter on IHP SG13G2. It upconverts a 2 GHz differential IF to 138 GHz with a 140 GHz LO, using a balanced double-mixing cascode of npn13G2 HBTs. The IF and the LO both drive the bases of the common-emitter pair T1/T2, and the common-base pair T3/T4 mixes what it receives at its emitters a second time. The LO arrives at both bases in phase and the IF in antiphase, so the wanted product is differential at the collectors and the LO is common mode there. An output balun turns the differential RF into a single-ended 50 ohm port. Its centre tap returns the common-mode LO through a series resonance, so the LO stays off the secondary. The macro powers down between TDD bursts, and a wake-up timer raises READY a fixed number of clock cycles after EN.

```
              if_port                     core (drawn)                                   output_balun
IFP o--||--+--RM--L--+--L--o base_p  T1 coll_p --line-- emit_p T3 out_p --+
IFN o--||--+--RM--L--+--L--o base_n  T2 coll_n --line-- emit_n T4 out_n --+== balun == C == o RF
           vbias     C               T3/T4 bases tied, 600 fF at the tie        centre tap: 444 fF to GND,
LO  o--C--+--C--o base_p             tie --20 pH route-- vcas, C4 + 20 ohm       200 pH feed from VCC
          L  +--C--o base_n          lo_splitter: C-L-C high-pass, last C split per base
EN, CLK o--> wake_timer --> READY    EN --> level shifter --> bias switches and clamps (VCC domain)
```

The core (T1 to T4, both biases, the power-down switches and the supply decoupling) is drawn by `layout/core.py` and simulated from its extracted netlist. The IF port, the LO splitter and the output balun stay schematic blocks, and every inductor, line and transformer, the tie's 20 pH route included, is a lumped model with a Q of 15 outside the drawn core.

![Drawn core](doc/core_layout.png)

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| IFP, IFN | in | 2 GHz, -20 dBm available | 50 ohm each leg, AC-coupled on chip |
| LO | in | 140 GHz, 4 dBm available | single-ended, 50 ohm, DC-blocked on chip |
| RF | out | 138 GHz (f_LO - f_IF) | single-ended into 50 ohm |
| EN | in | 1.2 V CMOS | high runs the macro, low powers it down and clears the timer |
| CLK | in | 1.2 V CMOS, 200 MHz | wake-up timer clock, may stop while EN is low |
| READY | out | 1.2 V CMOS | asserted 25 to 30 ns after EN rises, once the gain has settled |
| VCC | supply | 2.4 to 2.6 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| GND | supply | 0 V | |

## Results

Every figure below is from the transistor-level schematic (no layout is drawn yet), with the lumped passives at a Q of 15 and estimated wire loads. All come from one `signoff run signoff/upconverter.toml` of the sizes in this tree, the CI run of commit 566b6e6 on this machine. Runs made outside CI are in [Recorded runs](doc/runs.md).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain at 138 GHz, IF -20 dBm, LO 4 dBm | at least 3 dB at tt, 0 dB at every corner | 8.37 dB | 7.31 dB | 9.44 dB | met |
| LO at the RF port, worst of 20 mismatch samples | at most -25 dBm | -25.5 dBm | -28.1 dBm | -23.0 dBm | missed at ff_hot, open |
| LO at the RF port, no mismatch | | -35.7 dBm | -37.0 dBm | -33.6 dBm | |
| DC power with the LO applied | at most 60 mW at tt | 39.2 mW | 34.1 mW | 45.1 mW | met |
| Output 1-dB compression point | at least -6 dBm | -2.42 dBm | -4.43 dBm | +0.32 dBm | met |
| RF 3-dB band (IF 2 GHz, LO swept) | at least 20 GHz, holding 140 GHz | 114 to 151 GHz | | | met |
| Wake-up, EN to gain within 1 dB | at most 20 ns at ss_cold | | 4.5 ns | | met |
| READY after the gain settled, worst burst | at least 0 ns | 21.5 ns | 20.7 ns | 21.9 ns | met |
| Power-down current at 85 C, clock stopped, LO and IF on | at most 2 uA | 5.5 nA | 4.0 nA | 3.7 nA | met |
| Largest T1/T2 and reference VCE, wake-up | at most 1.6 V | 1.14 V | 1.01 V | 1.31 V | met |
| Largest T1/T2 and reference VCE, IF drive sweep | at most 1.6 V | 1.27 V | 1.10 V | 1.47 V | met |
| Bias loop phase margin | at least 45 deg | 70.7 deg | 67.3 deg | 73.9 deg | met |
| Remixing gain over the IF-trapped copy (stretch) | at least 4 dB | 0.82 dB | | | missed, stretch |
| Smallest common-mode emitter resistance of T3/T4, 20 pH route (project row) | at least 0 ohm | 7.64 ohm | 7.32 ohm | 7.69 ohm | met |
| Common-mode loop resistance at series resonance, 20 pH route (project row) | at least 0 ohm | 18.8 ohm | 17.6 ohm | 19.3 ohm | met |
| Largest vcas, power-down through wake-up (project row) | at most 1.9 V | 1.74 V | 1.70 V | 1.81 V | met |

OIP3, the model's agreement with the transistors, and the timer's bench, reset test and flow have no bench yet and are listed as open.

## Running it

The main job is the conversion bench at the typical corner:

```
make conv
```

The tests, which CI runs through `.ci/run`, are:

```
make test
```

`make test` runs the Python tests and then `signoff run` on both configurations: `signoff/core.toml` (DRC, LVS and extraction of the drawn core, the cg_core row on the extracted core, and the drawing fault) and `signoff/upconverter.toml` (every bench at every corner with the mismatch samples, and the circuit fault). `make gds` builds the core's layout into build/gds/core.gds, and `make layout-png` redraws its picture. Any single bench runs at one corner with `make bench BENCH=wake CORNER=ss_cold`.

The project needs these tools, all present on the team's machines:

| Tool | Used for |
|---|---|
| signoff | the project's sign-off, which runs the benches, DRC, LVS and extraction and judges every row against the locked limits. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means every miss is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | every circuit simulation |
| Icarus Verilog 13 | the wake-up timer's RTL inside ngspice |
| IHP SG13G2 kit under PDK_ROOT | npn13G2, sg13_lv, sg13_hv, rppd and cap_cmim models, the npn13G2 cell and the KLayout PCells |
| KLayout | the kit's PCells for the drawn core, and its picture |
| Python 3 with numpy, pytest and gdstk | tone extraction, bench drivers, the layout script and tests (CI installs the packages) |

## Benches

The limits are the specification's, copied unchanged into `signoff/upconverter.limits.toml` and `signoff/core.limits.toml`. `signoff/upconverter.toml` adds the benches, the cells and the project's own rows. Every bench that runs the core reaches it through its cell, so it simulates the netlist extracted from the drawn core. CPU times are for one corner at tt, as each command bench prints them ("# cpu"), or for the plain decks from the run's log, in the CI run quoted above.

@@BENCHTABLE@@

The steady-state benches (conv, compress, sweep and trap) run through `benches/steady.py`. Each point is two ngspice runs of the same deck. The first runs 0.6 ns with the LO and IF on, at a 0.2 ps step, and fits the warming of every HBT unit over one IF period. The second starts with each unit's thermal node preset to its settled rise, at a 0.1 ps step, and compares the gain in two 0.5 ns windows, 0.25 ns and 1.25 ns after the start. A drift above 0.05 dB voids the point's figures. That limit over 1 ns is a little stricter on the preset error than 0.1 dB over 2 ns, since a preset error decays with the units' 4.9 ns time constant. The IF starts 4.5 deg early so that its coupling capacitors start at their steady-state charge. Tones are read by `tools/tones.py` over whole periods of every tone.

The wake bench (`benches/wake.py`) takes the final gain from a settled run made the same way, then runs one transient with the timer acting in it: operation, 9.7 ns of power-down, a burst with EN rising 60 ps before a CLK edge, a 2 ns gap with CLK stopped, and a second burst. The LO runs from 1 ns before each EN rise to the end of that burst's gain trace, and is off in power-down and while the timer counts towards READY, so ngspice can take long steps there. Each trace must end with the gain held within 1 dB of the final gain for 1 ns, or the run repeats with longer traces. A run with the LO held on (`WAKE_LO_HELD=1`) read the first burst 0.25 ns slower at tt on the schematic, so the first burst's wake-up time can be one window step optimistic.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints with the sign-off. In short, the Verilog-A model, the timer's own bench, reset test and flow, and the model's and the logic's planted faults are not built yet, and READY still comes later than it needs to. The two planted faults that are built are caught: the second LO splitter capacitor landing on the wrong base (cg_typ) and the column lines of both arrays drawn one row short (LVS of the core).

## Documents

- [Design review findings](doc/design_review.rst) keeps the review's failing cases with their fixes and the benches that cover them.
- [Design failures](doc/failures.md) lists each failure met during bring-up, with its cause and fix.
- [Recorded runs](doc/runs.md) holds the runs made outside CI (mismatch and its split by device group, the drawn core's parasitics, the crossings, step size, compression at ss_cold) and the CPU times.
- [npn13G2 unit tables](doc/tables/README.md) are the gm/IC and fT tables the HBTs were sized from.
