# Off array plates pumped to 2.7 V

In a transient of the loaded tank at code 0 and 0.4 V the plates of every off unit swung 0.88 to
2.44 V at tt and 1.09 to 2.72 V at ff_cold while the switch gate sat at 0 V, so the switch and the
pull-downs saw 2.4 to 2.7 V against a rating of 1.98 V. Each plate was held by an nfet follower from
vdd, which clamps only the plate's minimum (vdd - Vth): the plate, AC-coupled to the tank, rectified
its 0.75 share of the swing through the follower and pumped itself up until its low peak sat at the
clamp. The stress bench gave 2.44, 2.15, 2.13 and 2.72 V at tt, ss_hot, ss_cold and ff_cold, and
2.31 to 2.74 V over the crossings, in every case at an off unit's pull-down or switch.

Fix: the followers are gone. Each off plate is biased at vdd/2 through 100 kohm of res_high_po from a
200k/200k divider on the bit's off line, which is at 0 V when the bit is in, so the divider carries no
current then. The plates now swing 0.37 to 1.65 V at ff_cold and 0.21 to 1.42 V at ss_cold: the off
switch sees at most 1.64 V and no plate junction comes within 0.2 V of forward bias. The bias adds
4.4 percent to the tank loss at code 0 and none at code 15. After a step from code 15 to 0 the plates
settle with a time constant near 16 ns (20 ns at ss_hot) and the frequency is within 0.1 MHz of its
final value 110 ns later, inside the 125 ns guard; the old follower had not settled 200 ns after the
step.
