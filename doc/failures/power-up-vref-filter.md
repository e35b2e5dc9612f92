# Filtered vref_cal at the first window after power-up

The power-up record at ss_cold ramps vdd, ibias and vref_cal from 0 V in 1 us and releases reset at
the end of the ramp, so the first window opens 224 reference cycles later, at 8 us. The varactor's
vref_cal low-pass (1.18 us at ss_cold) is then about 1.3 mV short of its final value and reaches 1 mV only
at 8.28 us, so the record's own 1 mV criterion is missed. At vtune 0.9 V the VCO moves by about
0.02 MHz per mV of vref_cal at that corner (21.5 MHz/V in the input sensitivity record), and the first window counted 585.855 against 585.856 at
the settled frequency.

Not fixed. A longer wait would cost search time against the 20 us limit (five windows from reset take
about 18.1 us now), and the count shows no effect. The miss stands in `signoff/pending`.
