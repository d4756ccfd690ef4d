#!/usr/bin/env bash
# Builds what the closed-loop decks need for d_cosim (Icarus through ngspice's ivlng shim) into
# build/cosim/: build/cosim/loop_logic.vvp from the logic (rtl/onilck_ctrl.sv and its blocks) and
# the wrapper benches/cosim/loop_logic.sv. Run from the project root:
#   bash benches/cosim/build.sh
# The preset codes and gains are run-time plusargs in the deck's sim_args (the wrapper's header).
#
# The .vvp must be compiled by the Icarus whose libvvp ngspice's ivlng shim loads (libvvp.so in
# ngspice's library folder, found through `ngspice`'s prefix): IVERILOG overrides the compiler.
set -euo pipefail
out=build/cosim
mkdir -p "$out"
if [ -z "${IVERILOG:-}" ]; then
  prefix=$(dirname "$(dirname "$(command -v ngspice)")")
  if [ -x "$prefix/bin/iverilog" ]; then IVERILOG=$prefix/bin/iverilog; else IVERILOG=iverilog; fi
fi
command -v "$IVERILOG" >/dev/null || { echo "build.sh: iverilog not found" >&2; exit 1; }
rtl="rtl/sync2.sv rtl/freq_count.sv rtl/bank_search.sv rtl/drift_track.sv rtl/zero_cal.sv
     rtl/lock_detect.sv rtl/ref_loss.sv rtl/ctrl_regs.sv rtl/ctrl_seq.sv rtl/onilck_ctrl.sv"
# shellcheck disable=SC2086
"$IVERILOG" -g2012 -Wall -s loop_logic -o "$out/loop_logic.vvp" $rtl benches/cosim/loop_logic.sv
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
echo "built $out/loop_logic.vvp (onilck_ctrl) with $("$IVERILOG" -V 2>&1 | head -1)"
