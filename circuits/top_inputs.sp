* Base leads, IF port and LO splitter, placed inside the top and its bench variants
xlbp feed_p base_p ind l={lr_base} f0=140e9
xlbn feed_n base_n ind l={lr_base} f0=140e9
xif ifp ifn vbias feed_p feed_n gnd if_port
xlo lo feed_p feed_n gnd lo_splitter
