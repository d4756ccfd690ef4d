#!/usr/bin/env bash
# Builds what the closed-loop decks need for d_cosim (Icarus through ngspice's ivlng shim) into
# build/cosim/: build/cosim/loop_logic.vvp from rtl/drift_track.sv and benches/cosim/loop_logic.sv.
# Run from the project root. The drift tracker's threshold, fractional bits and sign are build-time
# parameters:
#   K=4 F=4 SIGN=1 bash benches/cosim/build.sh
# (SIGN is BB_HIGH_LOWERS_CODE: 1 = an early decision lowers the DAC code.) The bank code and the
# initial DAC code are run-time presets, passed as plusargs in the deck's sim_args.
#
# The .vvp must be compiled by the Icarus whose libvvp ngspice's ivlng shim loads (libvvp.so in
# ngspice's library folder, found through `ngspice`'s prefix): IVERILOG overrides the compiler.
set -euo pipefail
K=${K:-4}
F=${F:-4}
SIGN=${SIGN:-1}
out=build/cosim
mkdir -p "$out"
if [ -z "${IVERILOG:-}" ]; then
  prefix=$(dirname "$(dirname "$(command -v ngspice)")")
  if [ -x "$prefix/bin/iverilog" ]; then IVERILOG=$prefix/bin/iverilog; else IVERILOG=iverilog; fi
fi
command -v "$IVERILOG" >/dev/null || { echo "build.sh: iverilog not found" >&2; exit 1; }
"$IVERILOG" -g2012 -Wall -s loop_logic -P"loop_logic.K=$K" -P"loop_logic.F=$F" \
  -P"loop_logic.BB_HIGH_LOWERS_CODE=$SIGN" \
  -o "$out/loop_logic.vvp" rtl/drift_track.sv benches/cosim/loop_logic.sv
# The vvp's version must be the one of the libvvp that ivlng loads (else ngspice reports "VVP input
# file X can not be run with run time version Y" and the logic never runs).
libvvp=$(dirname "$(dirname "$(command -v ngspice)")")/lib/ngspice/libvvp.so
if [ -f "$libvvp" ]; then
  have=$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' "$out/loop_logic.vvp")
  if ! grep -aqF "$have" "$libvvp"; then
    echo "build.sh: $out/loop_logic.vvp is Icarus $have, which ngspice's $libvvp does not run;" \
         "set IVERILOG to the matching iverilog" >&2
    exit 1
  fi
fi
echo "built $out/loop_logic.vvp (K=$K, F=$F, BB_HIGH_LOWERS_CODE=$SIGN) with $("$IVERILOG" -V 2>&1 | head -1)"
