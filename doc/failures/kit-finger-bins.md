# Multi-finger nfet in the wrong bin

A 6.5 um nfet_01v8 at L = 0.15 um with nf=4 stops ngspice at the parameter check (u0 and Pclm negative, model bin 16). The kit selects its bin on the total width and then scales the parameters to the width of one finger, which lies outside that bin. It appeared when the latch was scaled down for the second divider.

Fix: every device of the dividers and buffers is a single finger in the netlist, with the drain and source areas and perimeters of the folded layout, so the junction load stays that of four fingers.
