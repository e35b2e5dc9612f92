# Tail mirror off by 5 percent

The VCO tail carried 5.26 mA instead of 5.0 mA at tt. The diode was one 5 um finger and the tail ten devices of ten 5 um fingers, and the kit bins a multi-finger device on its total width, so the two sides of the mirror took different model bins. The varactor and the hold switch, also built of 5 um fingers, were modelled in the wrong bin for the same reason.

Fix: every multi-finger device of the tank, the mux and the bias now has fingers of at least 7 um and a total of at most 100 um, which keeps the finger and the whole device in the kit's top width bin (7 to 100 um). A 100-finger check against single fingers agrees to 0.2 percent, and the tail now carries 5.02 mA at tt.
