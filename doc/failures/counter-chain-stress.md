# Counter clock chain outside the device rating

No bench looked at the devices of the converter's inverters and of the divide-by-4 that makes clk_div. Measured from node voltages in the divider bench (first divider extracted, chain on its schematic, 2 fF counter pin on clk_div), the TSPC flops reached 2.068 V at tt and 4.6 GHz, and 2.252 to 2.277 V at ff_cold, ff 1.98 V 105 C, tt 1.98 V 105 C and ss 1.98 V -40 C (res and cap high and low). The converter's inverters reached 1.861 V at tt and 2.027 to 2.055 V at those 1.98 V points.

Cause: every switching CMOS node overshoots its rail. The input edge of the next device couples through its gate-drain overlap into a node that its own device holds at the rail, so the node goes past the rail before it turns. In the TSPC flop the clock also bootstraps the floating nodes, which no device holds. With the nfet sources at vss, a node 0.1 V above vdd puts 2.08 V across the nfet under it at 1.98 V. The limit is 1.98 V at every corner, so at the 1.98 V corners any overshoot at all is a miss.

Attempts, each judged by the new chain_peak_v figure (peak after 10 ns):

1. A static master-slave toggle flop with transmission gates and keepers, every node driven in both phases, sources at vss. It gave 1.957 V at tt, 2.142 V at ff_cold and 2.131 V at ff 1.98 V 105 C, and divided at tt, ff_cold and ss_hot (15.966 to 15.975 at ss_hot). The floating nodes were gone, but every driven node still overshot by 0.05 to 0.15 V.
2. The same flop with minimum clock inverters, for slower clock edges. It gave 2.143 V at ff_cold, so no gain. The overshoot of a node is set by its own input edge against the device that holds it, and every stage has both.
3. The nfet sources of the converter's inverters and of the flops on a floor above vss, set by the chain's own current in a 4 kohm poly resistor with a MIM to vdd. It gave 1.938 V at ff_cold after 10 ns, but up to 2.10 V in the first nanoseconds while the floor rose. A resistor bleed from vdd raised the floor before the clock started, but at ss_cold 5.1 GHz its 0.235 V floor slowed every stage 1.6 to 2 times and the first flop missed toggles (clk_div ratio 19.98).

Fix: the floor is kept, and its bleed in the divide-by-4 runs through a pfet diode, so it falls off at low supply. The floor sits at 0.25 to 0.35 V at 1.98 V and 0.16 to 0.25 V at 1.62 V. The converter's inverters have a floor of their own (0.16 to 0.24 V) with a resistor bleed. The static flop stays, because the floating nodes of the TSPC flop overshoot most. Between 10 to 12 ns and 22 to 24 ns the divider's floor moves by 6.5 mV at most (17 mV at ss_hot and 5.1 GHz, where the first divider missed), so the figure after 10 ns is read with the floor settled.

| Corner or crossing (4.6 to 5.1 GHz) | chain_peak_v (V) | Peak before 10 ns (V) | clk_div ratio |
|---|---|---|---|
| tt | 1.722 to 1.730 | 1.770 | 15.984 to 15.985 |
| tt, 1.98 V | 1.877 to 1.887 | 1.948 | 15.982 to 15.986 |
| tt, 1.98 V, 105 C | 1.859 to 1.870 | 1.913 | 15.989 to 15.992 |
| ff_cold | 1.898 to 1.905 | 1.905 | 15.995 to 15.998 |
| ff, 1.62 and 1.98 V, 105 C | 1.549 to 1.874 | 1.903 | 15.993 to 15.997 |
| ss_hot | 1.545 to 1.558 | 1.619 | 15.979 to 16.505 |
| ss, 1.98 V, 105 C | 1.850 to 1.862 | 1.891 | 15.975 to 15.978 |
| ss_cold | 1.621 to 1.694 | 1.721 | 15.984 to 15.995 |
| ss_cold, 1.98 V | 1.892 to 1.912 | 2.027 | 15.983 to 15.987 |
| ss, 1.98 V, -40 C, res and cap low | 1.929 to 1.936 | 1.954 | 15.997 to 15.998 |
| sf, 1.62 V, 105 C | 1.560 to 1.567 | 1.600 | 15.994 to 15.996 |
| ss, 1.62 V, 105 C, res and cap low | 1.573 to 1.580 | 1.631 | 15.994 to 15.996 |
| ss, 1.62 V, -40 C, res and cap low | 1.643 to 1.645 | 1.724 | 15.996 to 15.998 |
| ff, 1.98 V, -40 C, res and cap high | 1.858 to 1.868 | 1.927 | 15.976 to 15.982 |
| ff, 1.62 V, 105 C, res and cap high | 1.513 to 1.523 | 1.573 | 15.954 to 15.965 |

The worst settled device is the nfet of the converter's second inverter (drain to floor). At ss_cold it is a clock inverter or a keeper of the first flop, and at ss_cold, 1.98 V it is the pfet of the converter's first inverter, whose gate follows the mirror output down to about 0.07 V.

Costs: the bench's supply current rises by 0.07 to 0.16 mA (7.507 to 7.608 mA at tt, 9.066 to 9.223 mA at ff_cold, 4.6 GHz), mostly the two bleeds. The chain adds a 20 um by 20 um and a 10 um by 10 um MIM, and the divide-by-4 goes from 18 to 45 devices. The converter's front is unchanged, so the load on the second divider stays put, and the converter now drives one clock inverter (1.9 um of gate) instead of four TSPC clock gates (3.4 um). clk_div has 20 to 80 percent edges of 47 to 106 ps (rise) and 33 to 76 ps (fall) at the 2 fF pin.

Still open:
- In the first 10 ns, which the figure leaves out, the peak reaches 2.027 V at ss_cold, 1.98 V, 4.85 GHz (a keeper pfet of the first flop), because the run starts from its initial conditions before the floor has settled.
- clk_div swings from the floor (0.10 to 0.32 V) to 2.07 V at the 1.98 V corners, so the counter's clock input sees more than 1.98 V and a low level of up to 0.32 V. No bench covers the counter's devices.
- At ss_hot and 5.1 GHz the first divider gave 2.0365 in the same run, so clk_div came out 16.505. With the TSPC chain in the same deck it read 2, so the first divider's miss at that point turns on small changes elsewhere.
