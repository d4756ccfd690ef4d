#!/usr/bin/env bash
# Writes build/spiceinit/.spiceinit for the project's own ngspice runs (make targets, tests):
# the kit's compiled device models, the kit's model folder and the project's root on the sourcepath,
# and one thread a run. signoff writes its own for the runs that it makes.
set -euo pipefail
out=build/spiceinit
mkdir -p "$out"
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  echo "set numdgt=10"
  for f in "$osdi"/*.osdi; do echo "osdi '$f'"; done
  echo "setcs sourcepath = ( \$sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models '$PWD' )"
} > "$out/.spiceinit"
