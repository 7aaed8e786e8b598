* Pad with one ideal clamp diode to each I/O rail, for the clamp split
.subckt diode_pad vss vdd iovss iovdd c2p pad
Dground iovss pad dground
Dpower pad iovdd dpower
Rinput c2p vss 1e9
.model dground D (is=1e-14 n=1.0)
.model dpower D (is=2e-13 n=1.2)
.ends diode_pad
