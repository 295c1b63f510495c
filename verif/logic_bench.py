"""The cocotb side of the logic's bench: closes the logic's loops around the model.

- ZQ: on every rising edge of zq_clk the replica's codes, branch inputs, termination and rsel are read and the
  comparator's answer comes from model.zq.ZqPath.compare (or a stuck value, for the time-out cases).
- Offset trim: while DQ d's ctle_cal is high and the symbols that DQ sent over the block and the history before it
  are all one level (a steady line), its decisions come from model.link.Link.sample_cal (every slicer's input is the
  CTLE's own offset, its thresholds at the DAC codes and trim codes that the logic puts out). With ctle_cal high on a
  line that carries data, they come from Link.sample as with cal low: rx_ctle's join holds its gates together only
  against what changes slowly, and on transistors the data reach the slicers with cal high almost as with it low
  (rtl/dq_offs_trim.sv; docs/failures/rx_slice-ctle-cal-tied-low.md).
- Data path: once a word clock the wrapper (verif/tb_logic.sv) hands over 16 transmitted symbols a DQ (read from
  the 16:8 serialiser's outputs) and takes 16 rows of slicer decisions a DQ (fed into the 8:16 deserialiser).
  The decisions come from model.link.Link.sample on the transmitted symbols, a block of BLOCK_WORDS words at a
  time, with the DAC and delay codes that the logic puts out when the block is complete (so the loop has a
  latency of one to two blocks, as a real pipeline has some); each block is sampled with HISTORY symbols before
  it for the ISI and with its own noise seed (seed, DQ, block).
  Other sources of decisions: "loopback" (the ideal thermometer code of the symbols sent, a fixed latency, for
  the PRBS case), "zeros" (nothing received), "off" (zeros, and no model calls: while only ZQ runs).
Row bookkeeping: global row r is taken at c0 + r UI by phase r % 4, c0 = Link.ck0_instant(delay code) (0..4
UI); a call on symbols [S - H, S + B) (S and H multiples of 4) returns row j = global row S - H + j, and the
block delivers rows j = H - 4 .. H + B - 5: B rows, in time order, the first of them by phase 0 (as
rx_demux1to2 delivers them: q0..q11 are phases 0..3), each taken before the last symbol of the call is launched
(c0 < 4 UI), so every symbol that it sees is in the call. When a delay code moves c0 across 0 (the instants are
counted from the first ck0 instant after t = 0) the rows slip by four symbols, as a clock that moves by a UI and
a divider that keeps its phase would; the logic's checkers re-synchronise.
"""
import numpy as np

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from model.link import Link
from model.params import DAC_BITS
from model.zq import ZqPath
from verif.wordio import (BRANCHES, codes_of, decode_status, pack_codes, pack_rows,  # noqa: F401
                          symbols_of_chunks, sweep_centre, thermometer)

BLOCK_WORDS = 2
SYM_WORD = 16

# register map (docs/registers.md)
R_CTRL, R_STEP_EN, R_STATUS, R_ZQ_SAT = 0x00, 0x01, 0x02, 0x03
R_TO_ZQ, R_TO_THR, R_TO_DLY, R_TO_MIS = 0x04, 0x05, 0x06, 0x07
R_ZQ_CFG, R_THR_CFG, R_DLY_CFG, R_MIS_CFG, R_TRM_CFG, R_TO_TRM = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D
R_DRV, R_TERM, R_ZQC0, R_ZQC1, R_OVR_DRV, R_OVR_TERM = 0x10, 0x11, 0x12, 0x13, 0x14, 0x15
STEP_BITS = {"zq": 1, "threshold": 2, "delay": 4, "mission": 8, "trim": 16}


def dq_reg(d, off):
    return 0x40 + 16 * d + off


class Bench:
    def __init__(self, dut, ndq, params=None, seed=1, r_zq=None):
        self.dut, self.ndq, self.seed = dut, ndq, seed
        self.params = params
        self.link = Link(params) if params is not None and "link" in params else None
        self.zq = ZqPath(params, r_zq) if params is not None else None
        self.source = "off"            # off, zeros, loopback, model
        self.zq_stuck = None           # None: the model answers; 0 or 1: a stuck comparator
        self.loop_latency = 5          # symbols of latency in loopback
        self.tx_hist = [[] for _ in range(ndq)]   # lists of 16-symbol arrays
        self.queue = [[np.zeros((SYM_WORD, 3), np.uint8)] * BLOCK_WORDS for _ in range(ndq)]
        self.words = 0
        self.blocks = 0
        self.block_log = []            # (word, dac codes DQ0 (4, 3), delay code DQ0) a block
        self.trim_log = []             # (word, trim codes DQ0 (4, 3), cal DQ0) a block
        self.cal_words = []            # DQ0's ctle_cal a word, and the 16 symbols that it sent (tx_hist keeps
        self.sent_words = []           # only the last words)
        # the slicers' thresholds take the trim codes that the logic puts out (the model's slicer part has the
        # trim's step or table); off for a model without them, whose offsets then stand for trimmed slicers
        self.use_trim = self.link is not None and (self.link.trim_step is not None or
                                                   self.link.trim_table is not None)
        self.zq_log = []               # (sub, rsel, codes dict, on, trim, out) a comparison
        self.sweep = [dict() for _ in range(ndq)]   # code -> errored words, as the logic finished them
        self.steps = []                # (word, state) at every change of the sequencer's state (train_status[3:0])
        self.flip = None               # a DQ: one bubble is made in its next loopback word
        self.H = 4 * int(np.ceil((self.link.span_ui + 4) / 4)) if self.link else 32

    # ---- bus ----
    async def write(self, addr, value):
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = addr
        self.dut.wdata.value = int(value) & 0xFFFFFFFF
        self.dut.we.value = 1
        await FallingEdge(self.dut.clk)
        self.dut.we.value = 0

    async def read(self, addr):
        """The register at addr: rdata holds it after the second rising edge (docs/registers.md: a read in two
        registered stages)."""
        await FallingEdge(self.dut.clk)
        self.dut.addr.value = addr
        self.dut.we.value = 0
        await RisingEdge(self.dut.clk)
        await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        return int(self.dut.rdata.value)

    async def quick_config(self, track_words=128, k=4, dly_settle=10, dly_count=16, min_win=4, trm_settle=8,
                           trm_win=16):
        """Shorter training than the registers' reset values (docs/registers.md), for the model's runs: threshold
        tracking of track_words words a level (each DQ's four phases at once, threshold by threshold) with k
        votes a step, the delay sweep settling dly_settle
        words (more than this bench's pipeline of model blocks) and counting over dly_count words a code, with
        the narrowest window at the register's reset value; the offset trim settling trm_settle words after each
        trial (more than this bench's pipeline) and counting trm_win words a bit (the registers' reset values)."""
        await self.write(R_THR_CFG, 16 | k << 8 | track_words << 16)
        await self.write(R_DLY_CFG, dly_settle | dly_count << 8 | min_win << 16)
        await self.write(R_TRM_CFG, trm_settle | trm_win << 8)

    async def status(self):
        return decode_status(await self.read(R_STATUS))

    # ---- start ----
    async def reset(self):
        d = self.dut
        d.rst.value = 1
        d.we.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.zq_out.value = 0
        d.rx_buf.value = 0
        d.tx_word.value = 0
        for _ in range(4):
            await RisingEdge(d.clk)
        d.rst.value = 0
        for _ in range(4):
            await RisingEdge(d.clk)

    def start_loops(self):
        cocotb.start_soon(self._datapath())
        cocotb.start_soon(self._zq_loop())

    # ---- ZQ comparator ----
    async def _zq_loop(self):
        d = self.dut
        while True:
            await RisingEdge(d.zq_clk)
            codes = codes_of(int(d.zq_code.value))
            onv = int(d.zq_on.value)
            on = {b: bool((onv >> i) & 1) for i, b in enumerate(BRANCHES)}
            trim = int(d.zq_term_trim.value) if int(d.zq_term_en.value) else None
            rsel = int(d.zq_rsel.value)
            if self.zq_stuck is not None:
                out = self.zq_stuck
            else:
                out = self.zq.compare(rsel, codes, on, trim)
            d.zq_out.value = out
            self.zq_log.append((rsel, codes, onv, trim, out))

    # ---- data path ----
    def dac_codes(self):
        v = int(self.dut.dac_code.value)
        out = []
        for dq in range(self.ndq):
            w = v >> (12 * DAC_BITS * dq)          # twelve codes a DQ
            m = (1 << DAC_BITS) - 1
            out.append(np.array([[(w >> (DAC_BITS * (3 * p + t))) & m for t in range(3)] for p in range(4)]))
        return out

    def trim_codes(self):
        v = int(self.dut.trim_code.value)
        return [np.array([[(v >> (72 * dq + 6 * (3 * p + t))) & 63 for t in range(3)] for p in range(4)])
                for dq in range(self.ndq)]

    def cal_flags(self):
        v = int(self.dut.ctle_cal.value)
        return [bool((v >> dq) & 1) for dq in range(self.ndq)]

    def dly_codes(self):
        v = int(self.dut.dly_code.value)
        return [(v >> (6 * dq)) & 63 for dq in range(self.ndq)]

    def _block(self):
        """Decisions of the last BLOCK_WORDS words of every DQ (source model)."""
        B = BLOCK_WORDS * SYM_WORD
        H = self.H
        dac = self.dac_codes()
        dly = self.dly_codes()
        trim = self.trim_codes()
        cal = self.cal_flags()
        self.block_log.append((self.words, dac[0].copy(), dly[0]))
        self.trim_log.append((self.words, trim[0].copy(), cal[0]))
        for dq in range(self.ndq):
            hist = np.concatenate(self.tx_hist[dq][-(BLOCK_WORDS + H // SYM_WORD + 1):])
            win = hist[-(B + H):]
            if win.size < B + H:
                win = np.concatenate([np.zeros(B + H - win.size, dtype=int), win])
            seed = None if self.seed is None else (self.seed * 1000003 + dq * 7919 + self.blocks) % (2 ** 32)
            tc = trim[dq] if self.use_trim else None
            if cal[dq] and np.all(win == win[0]):
                rows = self.link.sample_cal(dac[dq], tc, B, seed=seed)
            else:
                dec, _ = self.link.sample(win, dac[dq], dly[dq], seed=seed, from_row=H - 4, trim_codes=tc)
                rows = dec[H - 4:H + B - 4]
            if rows.shape[0] < B:
                rows = np.concatenate([rows, np.zeros((B - rows.shape[0], 3), dtype=int)])
            for w in range(BLOCK_WORDS):
                self.queue[dq].append(rows[w * SYM_WORD:(w + 1) * SYM_WORD].astype(np.uint8))
        self.blocks += 1

    async def _datapath(self):
        d = self.dut
        zero = np.zeros((SYM_WORD, 3), np.uint8)
        while True:
            await RisingEdge(d.clk)
            rows = np.stack([self.queue[dq].pop(0) if self.queue[dq] else zero for dq in range(self.ndq)])
            d.rx_buf.value = pack_rows(rows)
            lv = symbols_of_chunks(int(d.tx_sym.value), self.ndq)
            for dq in range(self.ndq):
                self.tx_hist[dq].append(lv[dq])
            self.cal_words.append(int(d.ctle_cal.value) & 1)
            self.sent_words.append(lv[0])
            self.words += 1
            state = int(d.train_status.value) & 0xF
            if not self.steps or self.steps[-1][1] != state:
                self.steps.append((self.words, state))
            strobe = int(d.dbg_pt_strobe.value)
            if strobe:
                codes, errs = int(d.dbg_pt_code.value), int(d.dbg_pt_err.value)
                for dq in range(self.ndq):
                    if (strobe >> dq) & 1:
                        self.sweep[dq][(codes >> (6 * dq)) & 63] = (errs >> (8 * dq)) & 0xFF
            if self.source == "model":
                if self.words % BLOCK_WORDS == 0:
                    self._block()
            elif self.source == "loopback":
                for dq in range(self.ndq):
                    s = np.concatenate(self.tx_hist[dq][-2:])
                    s = np.concatenate([np.zeros(32 - s.size, dtype=int), s]) if s.size < 32 else s
                    L = self.loop_latency
                    r = thermometer(s[32 - SYM_WORD - L:32 - L])
                    if self.flip == dq:
                        # a bubble: the mid decision of the first symbol of level 0 or 3 flipped (010 or 101)
                        lv = s[32 - SYM_WORD - L:32 - L]
                        idx = np.flatnonzero((lv == 0) | (lv == 3))
                        if idx.size:
                            r[idx[0], 1] ^= 1
                            self.flip = None
                    self.queue[dq].append(r)
            else:
                for dq in range(self.ndq):
                    self.queue[dq].append(zero)
            for dq in range(self.ndq):          # keep the history short
                if len(self.tx_hist[dq]) > 64:
                    del self.tx_hist[dq][:32]

    async def wait_words(self, n):
        for _ in range(int(n)):
            await RisingEdge(self.dut.clk)

    # ---- training ----
    async def train(self, steps, max_words=200000, poll=64):
        """Start the sequencer with the steps given; wait (bounded by max_words) until it passes or fails."""
        mask = 0
        for s in steps:
            mask |= STEP_BITS[s]
        await self.write(R_STEP_EN, mask)
        w0 = self.words
        await self.write(R_CTRL, 1)
        while self.words - w0 < max_words:
            await self.wait_words(poll)
            st = await self.status()
            if st["pass"] or st["fail"]:
                st["words"] = self.words - w0
                return st
        st = await self.status()
        st["words"] = self.words - w0
        st["hung"] = True
        return st

    async def results(self):
        """The codes and counts that the logic holds now."""
        drv = codes_of(await self.read(R_DRV))
        trim = (await self.read(R_TERM)) & 0x1F
        z0, z1 = await self.read(R_ZQC0), await self.read(R_ZQC1)
        counts = {"C0": z0 & 0x7F, "C1": (z0 >> 8) & 0x7F, "C2": (z0 >> 16) & 0x7F, "C3": (z0 >> 24) & 0x7F,
                  "C4": z1 & 0x7F, "C5": (z1 >> 8) & 0x7F, "C6": (z1 >> 16) & 0x7F, "term": (z1 >> 24) & 0x1F}
        dqs = []
        for dq in range(self.ndq):
            dac, trm = [], []
            for p in range(4):
                v = await self.read(dq_reg(dq, p))
                m = (1 << DAC_BITS) - 1          # each code in its own byte of the register (docs/registers.md)
                dac.append([v & m, (v >> 8) & m, (v >> 16) & m])
                v = await self.read(dq_reg(dq, 4 + p))
                trm.append([v & 63, (v >> 8) & 63, (v >> 16) & 63])
            dl = await self.read(dq_reg(dq, 8))
            dqs.append({"dac": dac, "trim": trm, "delay": dl & 63, "win_start": (dl >> 8) & 63, "win_len": (dl >> 16) & 127,
                        "win_at_end": bool((dl >> 26) & 1),
                        "errors": await self.read(dq_reg(dq, 10)), "bubbles": await self.read(dq_reg(dq, 11)),
                        "words": await self.read(dq_reg(dq, 12)), "dq_status": await self.read(dq_reg(dq, 13))})
        return {"zq": dict(drv, term_trim=trim), "zq_counts": counts, "zq_sat": await self.read(R_ZQ_SAT),
                "dq": dqs}
