# The flow: two slips met on the way to the timing figures

Seen on 2026-12-20 while building flow/ (the flow bench's runs named in docs/logic.md, The flow).

1. The per-corner report. final_timing.tcl first called `report_worst_slack -max -corner slow`:
   OpenSTA's report_worst_slack takes no -corner (STA-0562), so the final stage would have stopped
   with no report. Found on a trial session on a placed database (the flow's 4_cts.odb, placement
   parasitics) before any full run reached the final stage. Fix: `worst_slack -max|-min -corner
   NAME`, printed by the hook as "worst slack N" (the form onilck/flowreport.py reads); the same
   session gave 0.9339 / 0.2793 ns (slow) and 2.9394 / 0.1115 ns (fast) on that database.
2. The global-routing stage's repair. To save its cost, SKIP_INCREMENTAL_REPAIR = 1 was committed
   (09aeea7) on the belief that it had found nothing; in the flow bench's run of c3c1828 it had
   found 10 setup misses at the slow corner (-0.243 ns at u_trk's code registers, the 15 % core's
   longer wires) and mended them with 3 resized cells and 2 buffers. The run with it skipped was
   stopped before it finished; the repair is back (93679ba), and the routed setup slack is
   1.0745 ns at the slow corner.
