# Varactor reach short at the hot crossings

With its n-well at vdd and its gates held at 0 V, the varactor's 0.9 to 1.4 V side fell short of one
array step plus 30 MHz plus the 7.6 MHz settling bound at ff, 1.62 V, 105 C, res and cap low
(-20.8 MHz), at sf, 1.62 V, 105 C (-0.99 MHz), at ss, 1.62 V, 105 C with res and cap low (-9.12 MHz)
and at ff, 1.62 V, 105 C with res and cap high (-5.51 MHz), all on the reach bench. The pfet threshold
falls by about 0.3 V from -40 to 105 C, and the large-signal C-V transition sits one threshold above
the gate bias, so when hot it slid down to the fixed 0.9 V hold and most of its range was left below.

We tried, on the reach bench with an ideal gate bias:
- n-well at vdd, gates at 0.3 V: the hot crossings gained 74 to 139 MHz of margin, but at ff_cold
  every code was above 4.812 GHz at 0.9 V, so the search kept code 15 and no step could be measured.
  The gate oxide also needs the gates at 0.3 V or more at 1.98 V in this arrangement.
- n-well on vtune, gates at 0 V: 51 to 64 MHz short at the hot crossings, because the threshold loses
  the supply's body effect.
- n-well on vtune, gates at 0.3 V: -0.81 MHz at ff, 1.62 V, 105 C, the rest met.
- n-well on vtune, gates at 0.45 V: 22 to 28 MHz when hot, but only 1.5 MHz at ff_cold.

The gate bias must therefore rise with temperature by about 0.15 V between -40 and 105 C.

Fix: the n-well is tied to vtune, and the gates are biased through 1.5 kohm res_high_po from an nfet
follower of vref_cal (200/0.15 um in its own p-well, 105 to 215 uA). Its Vgs falls when hot, so the bias goes
from 0.25 V at ss_cold to 0.41 V at ff, 1.62 V, 105 C, and the C-V transition moves up as the pfet
threshold falls. The pfet threshold moves little between ss and ff, so temperature is what the bias
has to follow. The reach bench met its need at every CI corner and at the nine crossings, with
15.3 MHz at ss, 1.62 V, 105 C, res and cap low as the smallest margin and 20.2 MHz at ff, 1.62 V,
105 C, res and cap low. The settling record, rerun at ff_cold for codes 8 and 15, then gave an early
error of 10.29 MHz against 7.52 MHz before, so the need now adds 10.3 MHz and those margins are 12.6
and 17.5 MHz.

The raised bias leaves less varactor capacitance at 0.9 V, so the band margins of the tuning bench
fell (band_2g400 at ff_cold from 61.8 to 9.0 MHz, every corner still met).
