.subckt tank_inductor tank_p tank_n tank_ct

* lumped model of the external inductor
* 1 nH and 3.83 ohm a half, Q = 8 at 4.88 GHz
lp tank_p loss_p 1n
rp loss_p tank_ct 3.83
ln tank_n loss_n 1n
rn loss_n tank_ct 3.83

.ends tank_inductor
