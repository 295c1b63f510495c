# The logic's cells and its timing at the slow corner

**Seen.** A generic synthesis of rtl/ (yosys, read_slang) with a mapped timing run without wires gave about 92,000
cells for eight DQs, 10,391 of them flops; threshold adaptation was 55 % of them (twelve integrators and twelve
14-bit averaging sums a DQ, and a separate pre-lock path). Each DQ's word-clock logic failed the 875 MHz word clock
by about 800 ps: the thermometer decode, the checker's XORs and a 48-bit popcount as a chain fed the delay sweep's
window registers in one cycle, and err_cnt did a subtract, a compare and an add in one cycle; the ZQ loop failed by
425 ps (times 5, divide by 6, clamp into the code in one cycle).

**Cause.** Everything a DQ needed ran in parallel in every DQ and in one cycle: twelve adaptation engines a DQ,
sixteen marker comparators in the word aligner, override copies of the DAC and delay codes beside the registers
that drive them, and arithmetic between two flops that a designer would pipeline.

**Fix** (make synth, synth/run.py: yosys on the kit's slow Liberty with the stock flow's ABC script, OpenSTA at the
slow and fast Liberty with synth/ipam_logic.sdc and a 5 % derate):
- one threshold-adaptation engine for all DQs (rtl/thr_adapt.sv): four lanes, one a phase, serving one DQ's three
  thresholds in turn; its votes registered before its integrators; the codes held in the DAC registers of each DQ
  (no override copies; the bus writes the same registers while the engine is idle);
- the delay sweep on a registered any-error flag (an OR), a count of errored words a code instead of a sum of
  error counts, and the codes held in the register that drives the delay line;
- the error counts as registered adder trees into counters that saturate on their carry-out, 24 and 16 bits wide;
- the word aligner slips one offset at a time through the shifter that takes the word anyway, with one comparator;
- ZQ's divisions by 6 and 3 as a multiply by 171 (shifts and adds, exact over the codes used), the derived codes in
  three registered stages, the replica's inputs registered.

**Tried and left.**
- One engine a DQ serving one slicer at a time (twelve in turn): about 2,200 cells a DQ instead of 6,700, but the
  adaptation took 12 x 2 x 128 words a DQ, and a training on the model costs about 4 ms a word (Icarus and the
  model's sampling): about 16 s more for each of the mismatch bench's one-DQ trainings.
- Shorter tracking on the model (128 words a level, k = 2, in the quick configuration of the logic bench): the
  model's worst sub-eye width at tt fell from 0.293 to 0.267 UI at the codes it found, with the earlier engine as
  with the new one (a noisier median: the mean of 64 codes of a code that moves every few words); k = 4 at 128
  words gives 0.293 again (one-DQ trainings on the params of a `signoff sim blocks` run at tt_0p70V_25C of the work
  tree; the logic's codes 35 / 61 / 87 at every phase).

**Not reached.** The aim was about 1,500 cells a DQ and 15,000 in all; the README's synthesis table gives what this
arrangement reaches. What is left per DQ is mostly flops: the 4-entry hand-over FIFOs (4 x 48 and 4 x 32 bits),
the 84 DAC code bits, the aligner's two words and the counters, each with its asynchronous reset (every flop maps
to ASAP7's DFFASRHQNx1 and an inverter).
