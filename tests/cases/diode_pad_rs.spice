* Pad with one clamp diode to each I/O rail, each with series resistance, for the sweep refinement
.subckt diode_pad_rs vss vdd iovss iovdd c2p pad
Dground iovss pad dground
Dpower pad iovdd dpower
Rinput c2p vss 1e9
.model dground D (is=1e-14 n=1.0 rs=200)
.model dpower D (is=2e-13 n=1.2 rs=200)
.ends diode_pad_rs
