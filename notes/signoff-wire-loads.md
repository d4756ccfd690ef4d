# Estimated wire loads: signoff does not read the kit's cparasitic

- Seen (the first sign-off run): every bench gave no value, "the schematic of osc_core has no
  .subckt cparasitic, which osc_core uses" (and so for bbpd and the rest): signoff takes the kit's
  devices (sg13_*, rppd, cap_cmim, ...) from the kit, but not the extraction model cparasitic that
  the cells used for their estimated wire loads.
- Fix: each estimated wire load is a small cap_cmim whose area and perimeter terms (1.5 fF/um2 and
  40 aF/um at typical) give the estimate, so it follows the kit's capacitor corners too: 2 fF is
  1.103 um square, 10 fF 2.529 um. The estimates themselves are unchanged.
