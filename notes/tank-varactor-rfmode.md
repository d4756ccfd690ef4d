# Varactor: the kit's RF NMOS model aborted the tank transient

- Cause: sg13_lv_nmos with rfmode=1 as the varactor (gate at outp/outn, source and drain at vtune)
  stopped the free-running tank's transient with "timestep too small" (at vtune with W=60u ng=30, at
  the model's internal gate node with W=40u ng=40), bank 32, DAC 0, typical.
- Fix: the plain model (rfmode=0), same geometry. It has no gate resistance, so the varactor's loss is
  underestimated (the tank's Q is slightly optimistic).
- Before: no frequency (run aborted at 0.26 to 0.84 ns). After: 2.0136 GHz (DAC 0) and 2.0717 GHz
  (DAC 127) at bank 32, typical, W=60u L=0.5u.
