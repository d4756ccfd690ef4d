# Charge kicks that alternate nodes need their own phase steps

Seen: the first ISF run (24 kicks every 5.618 nominal periods, alternately into outp and outn, in the
work committed as a9031bd, before the fix below, at typical, bank 32, DAC 28) put each node's 12 kicks at only four phases of the cycle.
Cause: every second kick lands on one node, so that node's phase step is 2 × 0.618 = 1.236 periods,
whose fraction 0.236 is close to 1/4.
Fix: onilck.noise.kick_schedule places kick k on a whole-period grid plus
((k // 2) · 0.618034 + (k % 2) / 2) mod 1 of a period, a golden-ratio step for each node with the two
nodes half a cycle apart; its test checks that no gap in either node's phases exceeds 0.2 cycle.
The phases are spread for a tank near 2 GHz only: far from it they drift by 5 (T_nominal/T − 1) a kick.

Also seen: with 10 ps steps (50 a cycle) the kicked-minus-reference crossing differences wiggled by
±0.02 ps and the first shift came out 12 % below the 5 ps figure; 5 ps (100 a cycle) is used.
