# Paths across the die: the register read, the reference bits and the DAC codes into thr_adapt

**Seen.** The first run of the top (ipam_logic with the hardened DQ placed eight times, flow/config.mk; a trial
outside the project's bench, 2026-12-21, 4 cores):
- after placement the word clock was at -339.7 ps of setup slack at the slow corner, 122 endpoints failing, 27 of
  them from the bus's addr to rdata. The worst path: addr's budget outside the logic (30 % of the word period, 343
  ps), 250 ps of buffers and wire to DQ 7's macro, 452 ps from the macro's reg_addr to its reg_rdata (the DQ's
  combinational 16-way register mux), then 420 ps through the top's read mux into rdata: 1468 ps against 1128;
- after the clock tree's repair the read path was repaired, and the worst was -15.4 ps: a DQ's exp_bits (484 ps
  from the macro's clock pin to the pin: the clock's insertion in the block and the reference's expansion, 32
  parities of its 7-bit state) through thr_adapt's DQ select and its lane's vote logic.
- with both fixed (below), the top's global routing left its repair at -33.8 ps over 160 endpoints (the flow's
  repair log), all in thr_adapt: the served DQ's DAC code through the DQ select (an 8:1 choice of 84 bits from
  the eight macros) into a lane's code, its adders and its sums.
`make synth` times the logic without wires, where these paths fit.

**Cause.** Both ran across the die in one cycle from logic, not from a flop: the bus promised rdata one cycle
after addr, through a read mux in each DQ, and the address goes out to the farthest DQ and its data comes back to
the top's select in the same cycle; exp_bits was a combinational expansion of the reference's state at the DQ's
output, and thr_adapt's first stage takes the served DQ's word and reference from across the die.

**Fix.**
- The read is two registered stages (rtl/dq_core.sv, rtl/ipam_logic.sv): each DQ registers its register at the
  offset of addr (the read leaves the DQ from a flop), the top registers its own register at addr and which DQ
  addr selects; at the second edge rdata takes the selected DQ's read register or the top's. rdata is now the
  register at the addr of two cycles before (docs/registers.md); the logic bench reads after two rising edges
  (verif/logic_bench.py). It costs 32 flops a DQ and 37 in the top.
- exp_bits is registered in dq_core from the bits of the state that ref_s takes at the edge (the expansions of the
  running state's next and of the state loaded at the lock, each from flops or the checker's history; the lock's
  decision only selects), so that from the reference's first lock on it holds the bits of ref_s, as the
  combinational expansion did: thr_adapt, which reads a DQ's reference only once it is locked, sees the same bits
  at the same cycles. It costs 32 flops and two expansions a DQ. A first version expanded the selected next state
  itself: the lock's decision (lock_words from the top, an 8-bit compare) then ran through the expansion and missed
  the block's floorplan by 44.6 ps.
- thr_adapt keeps a registered copy of the served DQ's codes (codes_q, rtl/thr_adapt.sv): each cycle the
  registers' value through the DQ select, with the engine's own write of the cycle merged in, so that after each
  edge it holds what the DQ's registers hold; the lanes read it instead of the registers across the die. It lags
  the select by one cycle when the served DQ changes (at the start and on to the next DQ), a cycle in which no
  vote is valid and no lane reads a code. It costs 84 flops in the top.
The figures after the fixes are the bench flow's (README, The logic through the stock flow); each fix was run
passed the logic bench's ten cases (`signoff sim signoff/ipamdqslice.toml logic`) on its own.

**Tried and left.** A two-cycle path on the combinational read (a multicycle constraint from addr, with addr held
two cycles): a counter read from its flops through the same mux (errors and words count every cycle) is then a
one-cycle path still, and a two-cycle one would read bits of two different counts.
