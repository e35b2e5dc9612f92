# Bit lines shorted through the hold MIMs

The first lvs of the drawn array found three pfets of the bit buffers with gate and drain on vss, fewer nets in the layout than in the schematic and the vdd port short of three pfet bodies. Each off line came up on met3 from its inverter and ended where the 16 um hold MIM's bottom plate began. That plate is met3 on vss, so every off line, and through the buffers' gates the drive lines, were shorted to vss.

Fix: the node's met3 ends 1.6 um short of the plate and reaches the top plate through via3 and a met4 strap. lvs then matched.
