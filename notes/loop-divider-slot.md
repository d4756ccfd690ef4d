# Loop deck: which tank cycle div's edge falls on

- The divider (div2_tspc, div8) has no reset, so div's rising edge falls on whichever of the 16
  tank cycles its start state gives; the detector reads the injection phase offset only when its
  sampling edge (refd) meets that edge. In the first probe run refd came 3.985 ns before the last
  div edge (8 tank periods away), so bb would have held one value and the drift code run to a rail
  (the behavioural loop showed that: code 66 to 59 in 37 cycles).
- Fix (onilck/loopdeck.py, reference_shift): a short probe run with the drift tracker held finds
  where div's edge falls against refd and where the tank's phase settles; the final run moves the
  reference by that many whole tank periods (the tank's locked edges stay where they are, refd
  moves) plus a fine part that starts the tank a set phase error from its lock point.
- Open: a product needs a divider reset released in step with the reference (or a slip control)
  so that cold start finds the slot by itself; that belongs with the start-up sequencer.
