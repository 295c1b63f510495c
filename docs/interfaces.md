# ipamdqslice: interfaces and timing plan

The contract between the blocks of cells/ and the parents in lane/. Ports are those of
shared/specification/blocks.md; what this page adds (the reset ports, the exact timing of every hand-over and
the analog levels) is what lets each block be designed and benched on its own and still fit the lane.

## Units and rates

| name | value |
|---|---|
| UI (one PAM4 symbol) | 1/14 GHz = 71.43 ps |
| T7 (forwarded clock period) | 142.86 ps = 2 UI |
| T3.5 (quarter-rate clocks) | 285.71 ps = 4 UI |
| T1.75 (half-word clock) | 571.43 ps = 8 UI |
| supply | vdd = VDDQ = {vdd} (0.7 V typical, 0.665 V slow, 0.735 V fast); ground vss |

Every block: ports in the order of blocks.md, then any added port, then `vdd vss`. Devices are ASAP7 BSIM-CMG,
l=20n, sized by nfin; instance names start with N (transistors), R, C. Wire loads: a capacitor of {0.15f*wload}
to vss on each local (internal) net and {1f*wload} on each clock net inside the block. Ideal resistors and
capacitors are written {R*rscale} and {C*cscale}. No B, E, F, G, H source, switch or XSPICE part in a cell.

Added ports (all blocks keep the blocks.md names in front of them):
- `rst` on tx_ser2to1, rx_demux1to2 and clk_div2quad: active-high asynchronous reset of the internal divider,
  held high by the bench from t = 0 and released once; it sets a known phase so that runs repeat. In rx_demux1to2
  it also holds every flop's clock low (its flops are dynamic).

## Junction areas

Every transistor line carries the areas and perimeters of its source and drain junctions after nfin: `asej`,
`adej` (m2) and `psej`, `pdej` (m), which the kit's BSIM-CMG takes per instance (its model cards set none of the
junction parameters, so the model's defaults act on them: 5e-4 F/m2 of area and 5e-10 F/m of sidewall at zero
bias, the gate-edge sidewall zero). One rule, from the kit's design rules (ASAP7 DRM: FIN.S.1 fin pitch 27 nm,
which is also the model cards' fpitch; ACTIVE.W.2 active width a whole number of 27 nm fin pitches; GATE.S.1 gate
pitch 54 nm; GATE.W.1 gate length 20 nm, the cells' l=20n), 27 nm x 34 nm of diffusion a fin:
- a diffusion between two gates is 54 - 20 = 34 nm long;
- a device line of nfin fins is drawn as nf = ceil(nfin / 12) fingers of nfin / nf fins (a finger up to 12 fins,
  324 nm of active), its diffusion strips alternating source, drain, source ...: ceil(nf / 2) drain strips and
  floor(nf / 2) + 1 source strips, the drains inside; a strip between two gates is shared by two fingers, and only
  an end strip has a wide edge that is not a gate edge (nf odd: one drain and one source strip at the ends; nf
  even: both end strips are sources);
- an unshared drain or source is its strips: area strips x (nfin / nf) x 9.18e-16 m2, perimeter strips x 2 x 34 nm
  + end strips x (nfin / nf) x 27 nm (the gate edges excluded); up to 12 fins (one finger) that is area
  nfin x 9.18e-16 m2 and perimeter nfin x 27 nm + 2 x 34 nm;
- a diffusion shared by two devices in series is counted once: each of the two gets half of its strips' area and
  half of their 34 nm sides (one finger: area nfin x 4.59e-16 m2 and perimeter 34 nm). A node is such a diffusion
  when it is an internal node of the subcircuit (not a port, not ground), joined to exactly two source/drain
  terminals of two devices of the same polarity, and to nothing else but gates and capacitors: the inner node of a
  stack. A node that joins an nmos and a pmos (a transmission gate's side), three or more sources and drains, a
  resistor, a bulk or a subcircuit instance is not shared.

Where nfin is a number the terms are numbers (nfin 1 unshared: 9.18e-16 m2 and 9.5e-08 m; nfin 192: drain
8.81e-14 m2 and 0.544 um, source 9.91e-14 m2 and 1.26 um); where it is an expression they are the same rule in the
deck's arithmetic (ceil and floor of the expression). From those defaults an unshared drain of 1 fin adds about
48 aF at zero bias (almost all of it sidewall), one of 8 fins 146 aF; a run of the kit (nmos_lvt, 8 fins, tt, .ac
at 1 GHz) gave 90.2 aF at the drain without the terms and 235.9 aF with them at 0 V, 90.2 and 222.0 aF at 0.35 V.
The fingers are what a layout of the wide devices (the driver's output stages, the termination's switches, the
CTLE's pair and tails, the ZQ comparator's pair) would draw; the first rule drew every line as one finger, which
gave a 192-fin drain 5.25 um of sidewall and closed a sub-eye at the slow corner
(docs/failures/junctions-one-finger.md).
tools/junctions.py applies the rule: `make junctions` writes the terms on cells/*.sp and on the hand-written bench
decks, replacing the ones it wrote before; the bench generators (benches/make_*.py) and lane/make_parents.py write
their transistor lines through the same module (its terms() gives the four terms of one device).

## TX

Bit order: symbol k has msb d(2k), lsb d(2k+1). PAM4 level = 2 msb + lsb (0..3); level 0 is the lowest pad
voltage.

- Bench clocks ck0, ck90, ck180, ck270: 3.5 GHz, rail to rail, 15 ps 0-100 % ramps, each through 100 ohm; ck90
  rises 1 UI after ck0.
- **tx_clkbuf** (ck0i, ck90i, ck180i, ck270i, ck0, ck90, ck180, ck270, p0, p1, p2, p3, vdd, vss): the TX slice's
  clock buffers, between the slice's clock ports and the serialisers. ckX = ckXi buffered, same phase (ck0 rises at
  t = 0 and is high 0..2 UI, ck90 1..3, ck180 2..4, ck270 3..5), about 15 ps later at tt. pk is a 25 % pulse, high
  during UI slot k (mod 4 UI): p0 = ck270 AND ck0 (0..1 UI), p1 = ck0 AND ck90 (1..2), p2 = ck90 AND ck180
  (2..3), p3 = ck180 AND ck270 (3..4), made from the buffered phases by one NAND2 and one inverter each; p(k) falls
  where p(k+1) rises (p(k) falls 0.6 to 1.7 ps after, over the corners), about 36 ps after ckXi at tt. Each pk
  drives the five tx_ser4to1; ck0 and ck180 also drive tx_ser2to1's clock pins.
- **tx_ser2to1** (d0..d15, ck0, ck180, q0..q7, ck1g75, rst, vdd, vss). ck1g75 = ck0 divided by two (the half-word
  clock that the logic launches d0..d15 on). While rst is high ck1g75 is low; the first ck0 rising edge after rst
  falls makes ck1g75 rise. The logic (the bench) changes d0..d15 right after each falling edge of ck1g75; the block
  takes symbols 0..3 (d0..d7) out on q0..q7 for one T3.5 and symbols 4..7 (d8..d15) for the next, q changing
  shortly after a ck0 rising edge (retimed by ck0 flops). q(2m) is the msb and q(2m+1) the lsb of output symbol
  m = 0..3; output symbol 0 goes on the line first.
  Hand-over from the logic (timing plan; R(m) = the ck0 rising edges, R1 the first after rst falls, ck1g75 rising
  after odd and falling after even ones): the logic's 16:8 stage (rtl/dq_tx_ser16to8.sv) launches word n on the
  falling edge of ck1g75 after R(2n), from DFFASRHQNx1_ASAP7_75t_R flops clocked through one INVx1_ASAP7_75t_R on
  ck1g75, d = not QN through an INVx1 (what synthesis of rtl/ maps it to). The cell takes d0..d7 at R(2n+1) (its ck0
  flops) and d8..d15 when its latch closes just after R(2n+1) (sel rising); R(2n-1) is the last edge that must not
  take word n. Capture window (mid-rail crossings at the pins; design-work runs, every word launched from 100 ohm
  sources at one offset until bits failed): d0..d7 at least 22.4 / 28.9 / 16.9 ps (tt / ss / ff) before R(2n+1) and
  no earlier than 16.5 / 19.5 / 13.4 ps before R(2n-1); d8..d15 up to 18.1 / 23.1 / 14.1 ps after R(2n+1) and no
  sooner than 29.0 / 36.5 / 24.0 ps after R(2n-1). ck1g75 is loaded as the logic loads it: {1f*wload} of wire to
  the logic and its INVx1, whose output ({1f*wload} of clock wire) clocks the sixteen flops. A lumped replica for the
  lane's TX slice (the INVx1, rvt 3/3, into one rvt inverter 32/32 for the sixteen flops' first clock inverters and
  one 32/32 for their second, {1f*wload}, {2.4f*wload} and {2.4f*wload} on the three nets) gave the bench's ck1g75
  edges within 0.01 ps and its charge a rising edge within 0.1 % at tt and ss (design-work runs). The bench (signoff sim
  tx_ser2to1 of the work tree, 2026-12-23, schematic with junction areas and wire loads, the supplies ramped from
  0 V over the first 200 ps while rst is high; setup slack = R(2n+1) - d - the set-up requirement, hold slack =
  d - R(2n-1) - the hold requirement, worst of 82 d changes):

  | corner | ck1g75 falls after R(2n) | logic clock-to-q from ck1g75 | d changes after R(2n) | setup slack | hold slack | ck1g75 charge a rising edge |
  |---|---|---|---|---|---|---|
  | tt_0p70V_25C | 40.6 ps | 72.4 to 77.8 ps | 112.7 to 118.1 ps | 145.2 ps (d0..d7) | 369.4 ps (d8..d15) | 0.93 fC |
  | ss_0p665V_100C | 54.2 ps | 98.0 to 109.1 ps | 151.9 to 163.0 ps | 93.8 ps (d0..d7) | 402.5 ps (d8..d15) | 0.86 fC |
  | ff_0p735V_0C | 32.5 ps | 55.5 to 58.6 ps | 87.8 to 90.8 ps | 178.0 ps (d0..d7) | 349.5 ps (d8..d15) | 1.01 fC |

  The bench carries the sixteen flops that launch d0..d15 only; the synthesised netlist hangs 46 flops of the 16:8
  stage on that INVx1 (before the clock tree): a design-work run at ss with the other 30 on it gave the inverter
  57.5 ps (29.2 with 16), d changes 197 to 208 ps after R(2n) and a setup slack of 48.6 ps. The routed logic's clock
  insertion delay from the ck1g75 port to the flops is to be held against the setup slack.
- **tx_therm_enc** (msb, lsb, mu0, mu1, mu2, md0, md1, vdd, vss): static gates. mu0 = msb + lsb, mu1 = msb,
  mu2 = msb lsb, md0 = not msb (on at levels 0 and 1), md1 = not lsb (on at levels 0 and 2). Four of them, one for each output symbol m of tx_ser2to1.
- **tx_ser4to1** (d0, d1, d2, d3, ck0, ck90, ck180, ck270, p0, p1, p2, p3, q, qb, vdd, vss): one for each driver
  branch (mu0, mu1, mu2, md0, md1), on tx_clkbuf's buffered phases and pulses. d(m) = that branch's bit of output
  symbol m; all four change together, 20 to 100 ps after a ck0 rising edge (t = 0), and hold to 305.7 ps. q sends
  d0, d1, d2, d3 in that order, one UI each, at 14 GS/s, true polarity (q high = the branch conducts): d0 in pulse
  slot 3 (p3) from 3 UI + tmux, d1 in p0 of the next period, d2 in p1, d3 in p2; tmux (tx_clkbuf's pulse gate and
  the serialiser's three mux stages) is 49 ps at tt, 67 ps at ss and 38 ps at ff, the edge count is fixed. qb is the
  complement of q through a path of the same three stages, within about 1 ps of q: the pull-up branches take their
  PMOS gate path from qb and their NMOS gate path from q; a pull-down branch (md0, md1) leaves qb unloaded but for
  its wire. q drives the driver's branch input.
- **tx_driver** (mu0, mu1, mu2, md0, md1, mu0b, mu1b, mu2b, cmu0_0..4, cmu1_0..4, cmu2_0..4, cmd0_0..4, cmd1_0..4,
  pad, vdd, vss): true-polarity branch inputs mu0..md1 (high = the branch conducts) and the pull-ups' complements
  mu0b..mu2b (muKb = not muK, switching at the same time: the q and qb of pull-up K's tx_ser4to1, from complementary
  paths of equal depth); muK drives the NMOS gate path of pull-up K, muKb its PMOS gate path, md0/md1 the pull-down
  paths, each path three inverters and a NAND2/NOR2. Every input sees one inverter of nfin 1/1 (md0: 2/2). Static
  5-bit codes (1 = segment enabled), pre-drivers inside, break-before-make: at a level step the branches that turn
  off do so before the others turn on. Pad levels into a 50 ohm load to ground: 0, vdd/6, vdd/3, vdd/2; output
  impedance 50 ohm at each level. A static use (the ZQ replica) holds each muKb at the complement of its muK.

## Channel and pads (channel/, not IP)

The pad node of the driver carries 200 fF*cscale of pad and ESD capacitance; the 50 ohm single-ended trace loses
6 dB at 7 GHz; the receiver pad carries 200 fF*cscale. The forwarded clock runs on a complementary pair of the same
trace, driven by the bench through 50 ohm (0 to vdd Thevenin, so about 0 to vdd/2 on the line), and terminated at
the receiver by 50 ohm to ground on each leg.

## RX

- **rx_term** (pad, en, t0, t1, t2, t3, vdd, vss): 50 ohm to vss at the highest level when en is high, at the
  trim code t4..t0 (binary, t0 least significant; a larger code is more conductance) that the logic's ZQ loop
  finds against the ZQ resistor; code 8 is the untrimmed design.
- **rx_ctle** (in, vref, ibias, outp, outn, cal, vdd, vss): in = the receiver pad (0 to about vdd/2), vref = vdd/4 from a
  ratio ladder in the receiver parent (the mid-level of the pad), ibias = the bench's reference current (a current
  sink of 20 uA into the block's ibias pin: the bench pulls 20 uA out of ibias to vss through a current source with
  a large resistor in parallel). outp - outn is the equalised signal, positive for pad above vref. cal (logic level):
  high joins the two attenuated gates, so that on a steady line outp - outn is the CTLE's own offset; low in normal
  operation. In rx_slice it is the port cal, driven by the logic's ctle_cal[d] for that DQ (docs/registers.md):
  high while the slicers' offset trim runs, when the transmitter holds the line at level 1 (the join, about
  5 kohm into the 1 pF reference gate, does not hold the gates together against data: rtl/dq_offs_trim.sv). The
  lane's deck ties it low, as in mission mode; benches/rx_slice_cal.sp drives it as the trim does; the block decks
  that hold rx_ctle alone tie it low.
- **rx_refdac** (cl0..cl6, cm0..cm6, ch0..ch6, rlp, rln, rmp, rmn, rhp, rhn, vdd, vss): three 7-bit binary codes
  (bit 0 the least significant; 128 codes, about 2.4 mV a code at ss over +-150 mV); each
  threshold is a differential pair (rXp - rXn) at the common mode that the slicer wants. One for each phase.
- **rx_slicer** (inp, inn, refp, refn, clk, q, qb, tr0..tr5, vdd, vss): decides (inp - inn) > (refp - refn) +
  trim on the rising edge of clk; q holds the decision (latched) until the next decision, so it is valid from clk
  rising + clock-to-q for a whole T3.5. tr0..tr5: the offset trim, code c = sum tr_k 2^k (tr0 the least
  significant), offset binary with zero trim at code 32, raising the code raises the threshold (about 3 mV a code
  at ss; cells/rx_slicer.sp). Twelve of them: phase p (clock ck(90 p)), threshold t (0 low, 1 mid, 2 high); in
  rx_slice slicer 3p + t's trim is on ports trm<3p+t>_0..5.
- **rx_demux1to2** (d0..d11, ck0, ck90, ck180, ck270, q0..q23, ck1g75, rst, vdd, vss): d(3p + t) from the slicer of
  phase p and threshold t; each d(3p+t) changes only within 80 ps after the rising edge of ck(90 p). One T3.5 of
  decisions (d0..d11 sampled in one pass p = 0, 1, 2, 3) goes to q0..q11 and the next to q12..q23; all q change
  together after a rising edge of ck1g75 and are stable at its next rising edge (sample q on ck1g75 rising).
  The flops are dynamic: while rst is high their clocks rest low and q is held at 1; q holds no data through a
  stopped clock, and the logic ignores q while ck1g75 is stopped (the pipeline refills within two ck1g75 cycles).
- Decoding in the lane and in the logic: a symbol's three decisions must be a thermometer code (low >= mid >=
  high); level = the count of thresholds passed, and a code that is not a thermometer (a bubble) is a symbol
  error.

## ZQ block

- The ZQ pad carries a replica **tx_driver** (the same cell; its branch inputs mu0..md1 held static by the logic's
  zq_on[4:0], each pull-up's complement mu0b..mu2b at the opposite level, its codes zq_code[24:0] in the cell's
  port order), the external ZQ resistor (50 ohm to vss, a bench
  part) and a replica **rx_term** (en = zq_term_en, trim = zq_term_trim[4:0]).
- **zq_comparator** (zq, rsel0, rsel1, clk, out, vdd, vss): compares the ZQ pad with VDDQ/6, VDDQ/3 or VDDQ/2 (rsel
  = 0, 1, 2) from its own ratio ladder; out = 1 when the pad is above, decided on the rising edge of clk (the logic's
  zq_clk, 218.75 MHz = 875 MHz / 4) and held until the next decision.
- The three-point loop (rtl/zq_cal.sv; A Design of Multi-Level Single-Ended Transmitters for Memory Interfaces,
  Section 3.3) sets drv_code[24:0] and term_trim[4:0] for the slice's eight DQs; docs/registers.md has its
  registers and status codes.

## Codes and timing in the lane

- Every code of the lane comes from the logic trained on the model of that corner (blocks/run.py): the driver and
  termination codes from the ZQ loop, each phase's three DAC codes from threshold adaptation, the delay code from
  the delay sweep. lane/codes.toml keeps only the bench's clock relation.
- Latency: symbol k leaves the bench at T0 + (11 + k) UI; the data delay from launch to the CTLE output is
  measured from the PRBS correlation and must lie within 2 to 6 UI (a TX word or half-word slip lies outside);
  each rising edge of ck1g75 captures the pass whose ck0 edge lies 6 UI before its ck180 edge; the symbol expected
  in each slot is the one whose cursor lies nearest that slot's sampling instant (lane/analyse.py). The alignment
  search that the lane once used is printed for information only.

## Forwarded clock

- **clk_rx** (ckp, ckn, ck, ckb, vdd, vss): the terminated 7 GHz pair (each leg about 0.05 to 0.30 V at typical,
  common mode near vdd/4) to complementary CMOS ck, ckb. One serves eight DQs: its output drives eight clk_delay
  inputs (in the lane's one-slice deck, one clk_delay plus one replica of seven clk_delay inputs, lumped).
- **clk_delay** (in, inb, c0..c5, out, outb, vdd, vss): 6-bit switched-load delay, c0 the least significant; range
  at least 72 ps from code 0 to 63, monotonic, no step over 4 ps.
- **clk_div2quad** (ck, ckb, ck0, ck90, ck180, ck270, rst, vdd, vss): 7 GHz in, four 3.5 GHz phases out: ck0 and
  ck180 change on rising edges of ck, ck90 and ck270 on its falling edges, ck90 rising one UI after ck0. It drives
  three slicers and one demultiplexer input on each phase.
