# A failed ZQ calibration left a broken driver

**Seen.** A saturated ZQ search (a resistor beyond the code range) held at the end of its range and waited out the
step's 16,384-cycle time-out; on the abort, the codes of searches that never ran came out as 0 and the termination
trim as 0 (the logic bench's 15 ohm case ended with codes 31 31 0 0 0 and trim 0, and the bench counted 0 as
saturated). The model's saturation ignored the termination trim, so it called a case in range that the logic
failed, and the model trimmed at VDDQ/2 to the nearest code while the logic trims at VDDQ/3 to the first code at or
below the resistor: a code apart at tt (9 against 8), hidden by the bench's tolerance of two codes. The trim's four
bits covered about 47.5 to 86 ohm at ss and 33.5 to 58.5 ohm at ff, so a ZQ resistor of 45 ohm at ss could not be
matched at all.

**Cause.** The loop had no notion of a search that did not run, and a saturated search was left to the
sequencer's time-out; the model and the logic had each their own trim rule; rx_term's trim was sized for 50 ohm
only.

**Fix.** rtl/zq_cal.sv stops at once at a saturated search (it turns at its first code or reaches its end), with
fail code 3; each code whose searches all ran is put out, clamped, and the others keep their values (the reset
values after reset; docs/registers.md, ZQ failure). model/zq.py logic_loop runs the same loop comparison by
comparison on the model, and solve_three_point takes its trim and counts its saturation. The logic bench compares
the codes and the trim exactly with logic_loop's, for 50, 43 and 58 ohm and for a resistor beyond each end (15 ohm:
C2 saturates; 200 ohm: the trim turns at its first code), and checks that the failure comes at once. rx_term has a
fifth trim leg (16 units): codes 0..31 cover 45 to 55 ohm at every corner with codes to spare (cells/rx_term.sp),
which bench `blocks` prints from the loop on each corner's ZQ model.
