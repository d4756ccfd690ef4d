# The paths back to lock: what failed on 73f2cf5, why, and the fix

Each path was run as a case of the logic bench (tests/cases/logic_NAME.json, kind "sequence"; each
case's "note" gives what it read on the RTL of 73f2cf5 and on the mended tree of 25372c5). The RTL,
not the model, is what each finding is about; the figures are the logic around the model with the
logic cases' parameters (the model bench's runs of b29ff13).

| finding | cause | fix (rtl/) | case |
|---|---|---|---|
| a new search after lock ends in FAIL at slow (a kick, a -1 % step, a restart) | the lock monitor's count was still under way when BANK began; freq_count ignores a start while busy, so the search took the monitor's count as bit 5's trial | a count under way is dropped at every change of the monitor's enable and when BANK is left (onilck_ctrl's fc_abort); the search starts a count only on an idle detector (bank_search's want) | research_lock_*, research_step_slow, research_restart_slow |
| a loss during BANK went on with the spoilt count | bank_search had no abort and took a start only when idle | bank_search's abort while the sequencer is not in BANK; the count dropped with it | loss_bank_typical (this placement does not show it on 73f2cf5) |
| BANK had no time-out; track_start in BANK left the search measuring | as above, and no bound on BANK | BANK_MAX (4095 cycles, the longest search 2726) to FAIL with FLAGS2[0]; the abort | track_in_bank_typical |
| track_start while locked raised locked at once | lock_en stayed high from LOCKED into SLOW, and a 64-cycle count cannot tell 1.6 % | the monitor off in SLOW's first cycle; after track_start or an override's change its counts are 1024 cycles long until lock (mon_long); and SLOW takes lock_ok only after its first cycle: in that cycle the monitor is off and lock_ok still held the verdict from LOCKED, so a write while that verdict stood high (1000 cycles into LOCKED, and 50 and 700; not 200 or 400) still raised locked two cycles after it (seen on 5fb516f, mended after it) | track_locked_typical, track_locked_late_typical |
| the slip failed in the varactor's flat part | 12 DAC codes below code 60 move f by 0.06 to 0.10 %, 5 to 8 ps a cycle, inside the pull range | below FLAT_CODE the slip steps the bank by one code (0.48 to 0.64 %, 39 to 51 ps a cycle), removed at the turn | slip_flat_typical, slip_flat_slow |
| brake not cleared at a slip's entry | the slip was entered in three places, none clearing it | one entry (slip_go) that clears the slip's state | slip_brake_fast |
| a loss during a slip kept the offset on the DAC | no clk-domain register can change while clk is stopped | ref_hold (the div domain's ref_lost and the loss's toggle not yet seen) selects the codes without the offset and the step; the offset inside drift_track's output register | loss_slip_held_fast |
| ZCAL ran under ztrim_ovr and its catch flipped pol | can_catch ignored the trim's hold, and ZCAL was not skipped | no catch and no ZCAL under ztrim_ovr | ztrim_ovr_typical |
| pol_ovr while locked went unseen for 4097 cycles | the output mux switched pol with nothing else told | pol is ctrl_seq's register; an override asking the other polarity starts again from INJOFF | pol_ovr_locked_typical |
| clearing seq_en did not stop the sequence | seq_en was read in IDLE and BIAS only | seq_en cleared sends any state to IDLE | seq_en_off_typical |
| a loss while div_rst holds the divider is not seen | no clock of the logic runs then | stands (ctrl_seq's header, "What stands") | loss_divrst_typical |

Also mended from reading: FCOUNT_HI's shadow (no torn 13-bit count), restart clearing lost_seen,
INJOFF clearing the polarity's flags, track_start clearing fail_rail, the DAC's adder and clamp
inside the tracker's output register, the dead code (ref_event's fast_done and zcal_fin lines,
FAST's slow_direct, lock_detect's stale count). What stands: locked as an AND of two registers of
two domains, and bank showing the search's last code in BANK's first cycle (a fix moved the
search's phases against the landing cases, which then ended one code off; ctrl_seq's header).

A fault of this kind is planted: tests/faults/logic_search_abort.patch (bank_search's abort tied
low), caught by loss_bank_typical and track_in_bank_typical (signoff/onilck.toml).
