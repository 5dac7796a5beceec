* Tie route and output balun on the T3/T4 side, placed inside the top and its bench variants
xroute tie vcas ind l={ltie} f0=140e9 $ route from the tied T3/T4 bases to C4, 20 pH expected
xbal out_p out_n rf vcc gnd output_balun
