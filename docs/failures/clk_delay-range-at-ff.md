# clk_delay: less than one UI of range at the fast corner

## What was seen
The clk_delay with ideal 0.55 fF unit capacitors (behind transmission gates) met the delay rows at
ss_0p665V_100C (range 120.0 ps, steps 1.21..2.31 ps), but benches/delay.sp at ff_0p735V_0C gave a range of
57.2 ps (steps 0.68..1.07 ps), transistors. Centring the sampling clock needs at least one UI (71.43 ps) plus
one step at every corner, so at ff the delay sweep could not reach every phase of the data.

## Cause
The ideal capacitors follow cscale (1.15 at ss, 0.85 at ff), while the chain that charges them gets faster
at ff and its own gate capacitance follows the kit's oxide (EOT 1.25 / 1.0 / 0.75 nm in the SS / TT / FF
models, so gate capacitance is largest at ff). The switched part of the delay spread by 2.1 times from ff
to ss, against 1.54 for the unloaded chain.

## Trials and fix
- MOS capacitor pairs (nmos_lvt to vss plus pmos_lvt to vdd, gate on the capacitor node) in place of the
  ideal capacitor, nfin 6 + 6 a unit: range 70.3 ps at ff, largest step 1.35 ps (scratch sweep of all 64
  codes) -- still short of 71.43 + 1.35 ps.
- nfin 7 + 7 a unit (about 0.66 fF at tt): the load now tracks the chain. With c5's cells one capacitor
  fin heavier (57 + 57 for 56 + 56, since 31 -> 32 stepped only 0.28 ps at tt and 0.27 ps at ff without it),
  benches/delay.sp over all 64 codes (transistors, signoff sim at each corner): range 92.9 / 117.1 / 79.3 ps
  and steps 0.76..1.73 / 1.27..2.22 / 0.73..1.46 ps at tt / ss / ff. At ff the range is one UI plus 7.9 ps;
  ss / ff is 1.48. Supply at code 63 rose 8 % at tt and 25 % at ff (benches/clk_delay.sp), none at code 0.
