# pulse_gen: retiming inj_en and div_rst to the reference

- First cut (scratch decks of pulse_gen run with ngspice outside signoff in the work committed as
  a9031bd, typical, schematic): div_rst through a flip-flop on r's rising edge, each latch a 0.5u
  TG, an inverter and a weak inverter keeper of 0.3u/0.5u. Seen: div_rstb rose 556 ps after ref; the
  slave's storage node sat near mid-level for about 300 ps after r rose. Cause: the TG (0.5u, fed by
  a 0.5u/1u inverter that itself sagged to 1.07 V by charge sharing) barely overpowered the keeper.
  Fix: TGs 1u/1u and keepers 0.15u/0.65u (NMOS) and 0.3u/0.65u (PMOS); the latch's flip then takes
  about 25 ps.
- Hold race (found on paper before it was simulated): a latch or flip-flop that closes on r's rise
  takes inj_en or div_rst as it stands 0.1 ns or so after ref's edge at typical (r is ref through two
  inverters; a scratch run gave r's vdd/2 crossing 105 ps after ref's), later at slow, while the logic
  may change them from 0.1 ns after that edge. Fix: both are taken at r's falling edge (a flip-flop of
  a latch transparent while r is high and one transparent while r is low), 4 ns from any change;
  div_rst then goes through one more latch, transparent while r is high, so that div_rstb changes
  only after a rising edge. Cost: five static latches (30 devices).
- The latches are static on purpose: with the reference lost, r stops high or low and a dynamic node
  would drift (a spurious divider reset or release, or a runt at the reference's return).
