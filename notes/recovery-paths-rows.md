# Every row after the repaired paths back to lock and the benches' cuts (against 6c4054e)

What moved between the sign-off run of 6c4054e and the sign-off run of f148c19 (`.ci/run` on a
fresh clone with an empty HOME, both SIGNOFF PASS), row by row, and why. Between them: the logic's
repairs of the paths back to lock (track_start's realignment and polarity test, POL's override
naming the zero, locked set on the medium gear's mean code:
notes/logic-track-start-pol-override-settled-lock.md), the benches' cuts (runs ended where nothing
more is read, the loop bench's varactor law without code 127, further decks on idle cores:
notes/bench-cost-model-loop.md), the tuning bench's shorter window for bank codes 32 to 63
(notes/tuning-bench-cost.md), and the second circuit fault (notes/fault-kick-width.md). No circuit
changed. Figures from the schematic with the drawn bank extracted, through the model where the row
is the model's.

| row | corner | 6c4054e | f148c19 | cause |
|---|---|---|---|---|
| range_low | typical / slow / fast | 1.69782 / 1.63563 / 1.75773 GHz | 1.69781 / 1.6356 / 1.75772 | bank 63 read over 2 cycles centred where the 6 were (about the 2-cycle count's resolution, 15 kHz) |
| jitter | typical / slow / fast | 0.41309 / 0.323292 / 0.529698 ps | 0.413126 / 0.323285 / 0.529467 | the lock point the logic's calibration reaches (its DAC fraction at LOCKED's entry), where beta is read |
| track_bw | typical / fast | 8.37059 / 8.10703 MHz | 8.36579 / 8.11263 | the same lock point (slow 7.24865 both) |
| drift_bw | typical / slow / fast | 66.7837 / 73.4573 / 57.1932 kHz | 67.1219 / 70.8485 / 57.2823 | the logic's drift step from the settled code (the drift loop dithers between DAC codes: a change of the start moves it by a few per cent, notes/bench-cost-model-loop.md) |
| spur, period_error, duty_locked, power, lock, agreement | typical | -49.9824 dBc, 1.81313 ps, 0.64601 %, 10.2618 mW, 1.85873 ps, 7.60219 % | -50.3193, 1.78907, 0.645993, 10.2627, 1.89006, 7.53296 | the DAC preset: its search checks first the code the model's tracker reaches (91.509, now 91.497 with the new RTL), which moved its first check transient from code 91 to 92 and the preset from 91.84766 to 91.83203 (preset_df_ppm +0.59 to -0.51) |
| logic_cases | - | 77 | 83 | six cases of the repairs (relock_soon at three corners, relock_soon_handover_fast, track_same_typical, pol_ovr_coldstart_typical) |
| slack_setup, slack_hold | - | 0.4329, 0.1037 ns | 0.327, 0.1152 | 59 more flip-flops (drift_track's window sums and mean, the override's pull-in flag); the worst path is still the output kick_en, whose select now also reads that flag |

Every other row read the same to every printed digit: range_high, bank_overlap, varactor_span,
cold_start (14.452 / 11.62 / 12.204 us), relock (23 / 23 / 22 cycles), the slow and fast loop rows
(spur, period_error, duty_locked, lock, agreement), duty, pd_offset, logic_bench (0), logic_reset
(0), route_clean (0) and bank_dnl. period_error_stretch still misses at slow (3.06167 ps) and fast
(2.50926 ps) and stands pending.
