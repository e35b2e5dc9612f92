# Hold path: loop switch bodies against a discharged loop filter

The hold bench asserts hold with the code, as cal_start does, with the loop filter (10 pF and 10 kohm, 1 pF across) precharged at 0 V or at vdd, and reads vtune against vref_cal 250 ns later, where band_search opens its first window. At ss_cold vtune was 30.7 mV short of vref_cal from 0 V (3.1 mV from vdd), and still 18.7 mV short 500 ns after hold. The same run with the loop switch's drains taken off vctrl settled to 0.4 mV, so the calibration switch was not the cause.

Both devices of the loop switch had their bodies on vtune. With vtune near 0.9 V and vctrl at 0 V, the nfet's p-well was forward-biased against its drain on vctrl and its threshold fell, so it carried a few uA from vtune into the loop filter (vctrl rose from 0 to 0.11 V in 250 ns). The calibration switch, about 15 kohm at 0.9 V, could not supply that without a 30 mV drop. At tt the leak left only 0.5 mV on vtune but moved vctrl by 0.25 V during hold.

Fix: small body switches take the loop switch's p-well to vss and its n-well to vdd while hold is asserted, and tie both to vtune through transmission gates while the loop runs, so the switch keeps its 0.6 kohm. The pfet now needs an n-well of its own. vtune is within 0.3 mV (from 0 V) and 2.5 mV (from vdd) of vref_cal at ss_cold and within 0.2 mV at ss_hot, and vctrl moves by 16 mV during hold. The tuning-port settling is unchanged (16.2 and 54.4 ns at tt, 19.1 and 52.3 ns at ss_cold).
