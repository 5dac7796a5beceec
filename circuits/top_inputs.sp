* IF port and LO splitter at the T1/T2 bases, placed inside the top and its bench variants
xif ifp ifn vbias base_p base_n gnd if_port
xlo lo base_p base_n gnd lo_splitter
