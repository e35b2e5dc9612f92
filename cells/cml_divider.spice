.subckt cml_divider inp inn outp outn ib vdd vss

* CLOCK COUPLING
xcouple_p clock_p inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; 53 fF, 0.68 of the I swing at the gates when drawn (tt)
xcouple_n clock_n inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5   ; matched to couple_p

* CLOCK BIAS
* The replica runs at 0.4 of the first divider's density, so the clocked
* gates go below threshold at the trough of the I swing. At the higher bias the
* latch never holds at ss_hot and the output breaks into a free-running mix.
xreplica ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
+ ad=0.38 as=0.38 pd=3.18 ps=3.18   ; 1/5 of a clocked device, 50 uA
* Poly bias resistors are junction-free, so the clock cannot rectify them.
xbias_p ib clock_p vss sky130_fd_pr__res_high_po w=0.35 l=40   ; 40 kohm, corner near 60 MHz with the coupling cap
xbias_n ib clock_n vss sky130_fd_pr__res_high_po w=0.35 l=40   ; matched to bias_p

* MASTER AND SLAVE
* The drawing splits each 6.5 um clocked device into two 3.25 um fingers, so that
* each latch's clocked pair has one centroid. Those fingers fall in the kit's 3 to
* 5 um bin and carry less than one 6.5 um finger at the replica's gate voltage (11
* percent at tt, 13 at ss_hot, 26 at ff_cold), which the extraction carries.
* Loads 1.5 um by 6 um (1561 ohm at tt, 1312 at ff_cold, 1400 at ff 1.62 V
* 105 C res low, 1834 at ss_hot). With 1.5 by 4 (1128 ohm at tt) the latch did
* not hold at ff, 1.62 V, 105 C, res low once the first divider was extracted:
* its I swing there is 0.46 V, the clock at the gates 0.31 V, and each output
* shrank to 0.38 V peak-to-peak with a zero crossing every 0.67 I periods, so
* the chain divided by 14.3 and 10.2 instead of 16. The 5 um load already held
* there. The clocked current is unchanged, R times C rises to about 134 ps at
* tt and 163 ps at ss_hot, and the output swings 0.49 to 1.58 V at ss_cold and
* 0.79 to 1.59 V at ff 1.62 V 105 C.
xmaster slave_n slave_p clock_p clock_n outp outn vdd vss cml_latch scale=0.5 load_width=1.5 load_length=6
xslave outp outn clock_n clock_p slave_p slave_n vdd vss cml_latch scale=0.5 load_width=1.5 load_length=6

.ends cml_divider
