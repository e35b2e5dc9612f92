# Bias drawing: dummy gates and the input switch

The first drawing of the bias block did not match its schematic. Each row of the source mirror ends in a dummy pair with its drain on vdd, and the input mirror in a pair with its drain on vss, but their gates were on the row's joined gate line (source_gate and ibias). Shorted from drain to source only, they stayed in the netlist as an extra pfet and an extra nfet, and added gate load to both mirror nodes.

Fix: the gate pads of each dummy pair are joined on their own and bridged to the pair's drain strip, so that every dummy is shorted through and lvs drops it.

The same drawing had one drc error (m1.2 in KLayout, met1.2 in Magic at 10 places): the input switch (2 um) sits under the input mirror's buses, and the via of its source on the vss bus, 0.9 um below the centre, came 0.06 um from its bottom gate pad. The three buses of the input mirror are now 0.6 um apart.
