* Output balun: centre-tapped transformer and series match into 50 ohm
* The class-B pairs put about 12 mA of common-mode LO on each primary end. The
* centre tap returns it through a series resonance rather than a plain bypass,
* so the primary ends stay quiet in common mode and little LO couples across.

.subckt output_balun out_p out_n rf vcc gnd

* The 35 pH primary resonates the T3/T4 collectors and the drawn out nets near
* 138 GHz. The 15 pH secondary matches the RF port with that primary. 12 pH
* matched better still but let more of the mismatched LO through.
xtr out_p out_n ctap sec gnd xfmr_ct lp=35p ls=15p k=0.69 cw=8f f0=140e9
xcm sec rf cap_cmim w=12.8u l=12.8u $ 250 fF series arm of the match, and the DC block for the RF pad
xlm rf gnd ind l=300p f0=140e9 $ shunt path to ground for the RF pad, large enough not to load the match
xcct ctap gnd cap_cmim w=17.2u l=17.2u $ 444 fF resonates the common-mode inductance of the primary halves (lp/12, 2.9 pH) at 140 GHz
xlfeed ctap vcc ind l=200p f0=140e9 $ supply feed, 260 ohm at 140 GHz so the LO current stays in xcct

* Estimated wire loads
cw1 sec gnd 3f
cw2 rf gnd 3f

.ends output_balun
