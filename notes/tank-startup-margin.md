# Tank: start-up margin too low with a narrow pair

- Cause: osc_core pair at W=24u (1.9 mA a device, strong inversion, gm/Id about 6) gave a
  differential conductance of -5.4 mS against Rp = 233 ohm: margin 1.25 (benches/blocks/tank.sp,
  typical, bank 32, DAC 64). The bank switches (W=8u x 2^k) also cost Rp.
- Fix: pair W=320u ng=160 (gm/Id near 10 at 2 mA a device), tail 300u (60 times the bias unit),
  switches doubled to 16u x 2^k, the fixed bank capacitor cut to keep 2.0 GHz mid-band.
- Before: margin 1.25 typical, 1.49 slow (W=80u). After: 3.58 typical, 3.09 slow at bank 32, DAC 64.
