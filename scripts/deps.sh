#!/bin/sh
# Install what evlas needs: its Python package (networkx, pytest) and, where missing,
# the open tools it drives (Magic, netgen, KLayout, ngspice) from Debian's packages.
# The SKY130 kit itself must be at $PDK_ROOT (default /opt/pdk) with sky130A.
set -e
PY=${1:-python3}
"$PY" -m pip install -q -e '.[test]'
missing=""
command -v magic   >/dev/null 2>&1 || missing="$missing magic"
command -v netgen  >/dev/null 2>&1 || missing="$missing netgen-lvs"
command -v klayout >/dev/null 2>&1 || missing="$missing klayout"
command -v ngspice >/dev/null 2>&1 || missing="$missing ngspice"
if [ -n "$missing" ]; then
  echo "deps: installing$missing from Debian's packages"
  if [ "$(id -u)" = 0 ]; then SUDO=""; else SUDO="sudo"; fi
  $SUDO apt-get update -q && $SUDO apt-get install -y -q $missing
fi
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "deps: the SKY130 kit is not at $PDK_ROOT/sky130A; set PDK_ROOT" >&2
  exit 1
fi
