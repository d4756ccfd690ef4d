# pulse_gen: design failures

- First cut (inverter into an RC, three inverters, NAND3, one 8u/16u driver): width 244 ps, edges 45 ps,
  refd 54 ps a stage. The kit's inverters were slower than planned (about 35 ps a lightly loaded stage).
  Fix: a 2-5-12 tapered three-inverter output (edges 24-28 ps) and the RC straight from r into one inverter.
- An RC output fed straight into the NAND3 (no inverter after it): the slow edge left a runt at the NAND
  output and the pulse vanished or stretched with small RC changes (none at 1 kohm/13 fF, 185 ps at
  3 kohm/19 fF). Fix: one inverter after the RC squares rdn; width 108 ps at typical.
- Width over corners: 83 / 108 / 128 ps (fast / typical / slow); the three output inverters and the
  NAND still add CMOS delay asymmetry that the RC does not cancel.
