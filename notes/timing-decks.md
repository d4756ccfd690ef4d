# ngspice control-language traps met in the timing decks

- `let dec = v(bb)[last] > vh` writes to a file named vh: `>` is redirection in .control. Use `gt`, `lt`.
- A vector made with `let` after a `tran` lives in that run's plot: after the next `reset`/`tran` it is
  gone ("no such variable"). Echo figures right after computing them, or make them before the first run.
- A transistor width written `w={wck}u` is read as wck metres (the suffix is dropped): write
  `w={wck*1e-6}`. It made a 2 m wide clock inverter that never switched.
- The division check of a frequency sweep ends with failed measures at the first frequency that fails;
  those lines are expected in the div2_tspc bench's log.
