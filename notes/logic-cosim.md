# d_cosim with Icarus: what made it work

- Icarus version: a vvp compiled by the other Icarus on the machine (12.0, from Debian) stops in ngspice with "VVP input
  file 12.0 can not be run with run time version 13.0 (stable)": ngspice's libvvp is 13.0. Fix:
  benches/cosim/build.sh compiles with the iverilog beside ngspice and checks the vvp's version
  against ngspice's libvvp.
- Reset with no edge: d_cosim starts every input at 0, so rst_n never falls; the registers of
  drift_track stayed unknown until a clock edge came during reset (the unit test's first check
  read dac = x before any clock). The RTL resets on that clock edge; decks must run the reference
  during reset.
- Plusargs in sim_args reach the vvp ($value$plusargs): bank and dac_init are run-time presets.
