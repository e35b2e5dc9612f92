.subckt tank_inductor tank_p tank_n tank_ct

* lumped model of the external inductor
* 0.96 nH and 3.68 ohm a half, Q = 8 at 4.88 GHz
* 0.96 nH rather than 1 nH, because the drawn core's wiring added about 110 fF a side and left
* code 0 short of 4.967 GHz at ss_hot and ss_cold.
lp tank_p loss_p 0.96n
rp loss_p tank_ct 3.68
ln tank_n loss_n 0.96n
rn loss_n tank_ct 3.68

.ends tank_inductor
