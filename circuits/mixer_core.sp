* Double-mixing cascode core: T1/T2 common emitter, T3/T4 common base

.subckt mixer_core base_p base_n coll_p coll_n emit_p emit_n out_p out_n tie vcas gnd

* T1, 16 units on base_p
xt1_00 coll_p base_p gnd gnd npn13G2 Nx=1 $ 7.6 mA LO-on is 0.5 mA a unit, pulses peak near 2 mA where fT nears its 347 GHz peak (2.5 mA); 16 units hold T1/T2 area mismatch near 3.5 %
xt1_01 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_02 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_03 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_04 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_05 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_06 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_07 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_08 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_09 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_10 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_11 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_12 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_13 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_14 coll_p base_p gnd gnd npn13G2 Nx=1
xt1_15 coll_p base_p gnd gnd npn13G2 Nx=1

* T2, 16 units on base_n
xt2_00 coll_n base_n gnd gnd npn13G2 Nx=1 $ same as T1
xt2_01 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_02 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_03 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_04 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_05 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_06 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_07 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_08 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_09 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_10 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_11 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_12 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_13 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_14 coll_n base_n gnd gnd npn13G2 Nx=1
xt2_15 coll_n base_n gnd gnd npn13G2 Nx=1

* T3, 16 units under out_p
xt3_00 out_p tie emit_p gnd npn13G2 Nx=1 $ same units as T1, so the cascode runs at the same current density
xt3_01 out_p tie emit_p gnd npn13G2 Nx=1
xt3_02 out_p tie emit_p gnd npn13G2 Nx=1
xt3_03 out_p tie emit_p gnd npn13G2 Nx=1
xt3_04 out_p tie emit_p gnd npn13G2 Nx=1
xt3_05 out_p tie emit_p gnd npn13G2 Nx=1
xt3_06 out_p tie emit_p gnd npn13G2 Nx=1
xt3_07 out_p tie emit_p gnd npn13G2 Nx=1
xt3_08 out_p tie emit_p gnd npn13G2 Nx=1
xt3_09 out_p tie emit_p gnd npn13G2 Nx=1
xt3_10 out_p tie emit_p gnd npn13G2 Nx=1
xt3_11 out_p tie emit_p gnd npn13G2 Nx=1
xt3_12 out_p tie emit_p gnd npn13G2 Nx=1
xt3_13 out_p tie emit_p gnd npn13G2 Nx=1
xt3_14 out_p tie emit_p gnd npn13G2 Nx=1
xt3_15 out_p tie emit_p gnd npn13G2 Nx=1

* T4, 16 units under out_n
xt4_00 out_n tie emit_n gnd npn13G2 Nx=1 $ same as T3
xt4_01 out_n tie emit_n gnd npn13G2 Nx=1
xt4_02 out_n tie emit_n gnd npn13G2 Nx=1
xt4_03 out_n tie emit_n gnd npn13G2 Nx=1
xt4_04 out_n tie emit_n gnd npn13G2 Nx=1
xt4_05 out_n tie emit_n gnd npn13G2 Nx=1
xt4_06 out_n tie emit_n gnd npn13G2 Nx=1
xt4_07 out_n tie emit_n gnd npn13G2 Nx=1
xt4_08 out_n tie emit_n gnd npn13G2 Nx=1
xt4_09 out_n tie emit_n gnd npn13G2 Nx=1
xt4_10 out_n tie emit_n gnd npn13G2 Nx=1
xt4_11 out_n tie emit_n gnd npn13G2 Nx=1
xt4_12 out_n tie emit_n gnd npn13G2 Nx=1
xt4_13 out_n tie emit_n gnd npn13G2 Nx=1
xt4_14 out_n tie emit_n gnd npn13G2 Nx=1
xt4_15 out_n tie emit_n gnd npn13G2 Nx=1

* Tied cascode bases
* Seven plates over the T3/T4 array hold the bases at 140 GHz, each right
* above the bases of its columns. xrtie keeps their LO ripple off vcas and the
* mirror's cascode, and damps the route to C4 with the plates.
xctie0 gnd tie cap_cmim w=2.0u l=27.2u $ 7 x 84 fF, 1.9 ohm together at 140 GHz
xctie1 gnd tie cap_cmim w=2.0u l=27.2u
xctie2 gnd tie cap_cmim w=2.0u l=27.2u
xctie3 gnd tie cap_cmim w=2.0u l=27.2u
xctie4 gnd tie cap_cmim w=2.0u l=27.2u
xctie5 gnd tie cap_cmim w=2.0u l=27.2u
xctie6 gnd tie cap_cmim w=2.0u l=27.2u
xrtie tie vcas gnd rppd w=4u l=0.5u $ about 50 ohm, 1.5 mV at the T3/T4 base current
xc4 vcas c4m cap_cmim w=18.2u l=18.2u $ 500 fF, decouples vcas and the mirror's cascode behind xrtie
xr4 c4m gnd gnd rppd w=10u l=0.5u $ 20 ohm, damps C4 against the wiring to the plates, whose inductance is not modelled

.ends mixer_core
