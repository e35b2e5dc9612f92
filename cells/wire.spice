* Estimated wire load of a schematic net, until the block is drawn.
* 0.15 fF/um is a minimum-width met1/met2 run over field with neighbours on
* both sides (area plus fringe from the kit's capacitance tables, rounded up).
* The drawn core drops these instances and is extracted instead.
.subckt wire n vss len=10
cw n vss {len*0.15f}
.ends wire
