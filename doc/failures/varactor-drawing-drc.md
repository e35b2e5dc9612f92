# Varactor drawing: follower gate via against the strip ends

The first drawing of the varactor failed drc with 2 KLayout errors (m1.2) and 8 Magic errors (met1.2), all at the two gate vias of the follower (x = 2 um, 5.1 um above and below its centre). The nfet generator's gate row is 0.23 um tall and starts 0.16 um from the ends of the source and drain strips. A via1 centred on that row gets a 0.32 um met1 pad, which came 0.115 um from the strip below it.

Fix: each gate via sits 0.045 um off the row's centre, away from the strips, so its pad keeps 0.16 um from the strip ends and 0.19 um from the guard ring's met1. The pMOS gate rows were clear already, because their generator leaves 0.205 um there.

Two things found while drawing need no fix but are worth knowing:
- The kit's res_high_po generators draw only the five listed widths (0.35 to 5.73 um) and set any other w back to theirs. The 1 um gate resistors and the 2 um load are drawn by the 0.35 um generator's draw procedure called with our own w, which Magic extracts as res_high_po with that w.
- The follower's isolated p-well extracted and matched at the first attempt: a deep n-well 1.03 um inside an n-well ring (1.43 um wide, tapped to vdd), the generator's own p-tap guard ring as the body contact on gbias.
