* Port blocks and tie route around the core, placed inside the top and its bench variants
xif ifp ifn vbias base_p base_n gnd if_port
xlo lo base_p base_n gnd lo_splitter
xroute tie vcas ind l={ltie} f0=140e9 $ route from the tied T3/T4 bases to C4, 20 pH expected
xbal out_p out_n rf vcc gnd output_balun
