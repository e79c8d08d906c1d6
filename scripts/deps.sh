#!/bin/sh
# Install what evlas uses: its Python package (networkx, pytest) and, where missing, the open
# tools that the flow and the tests call, from Debian's packages:
#   magic (Magic), netgen (netgen-lvs), klayout, ngspice, iverilog and vvp (iverilog), yosys.
# OpenROAD and OpenSTA have no Debian package: they are checked and, when missing, named with
# how to get them (an error with --tests, which need them; a warning otherwise).
# The SKY130 kit itself must be at $PDK_ROOT (default /opt/pdk) with sky130A.
#   sh scripts/deps.sh PYTHON [--tests]
set -e
PY=${1:-python3}
NEED_OPENROAD=${2:-}
"$PY" -m pip install -q --disable-pip-version-check -e '.[test]'

# command -> Debian package
missing=""
for pair in magic:magic netgen:netgen-lvs klayout:klayout ngspice:ngspice \
            iverilog:iverilog vvp:iverilog yosys:yosys; do
  cmd=${pair%%:*}; pkg=${pair#*:}
  if ! command -v "$cmd" >/dev/null 2>&1; then
    case " $missing " in *" $pkg "*) ;; *) missing="$missing $pkg" ;; esac
  fi
done
if [ -n "$missing" ]; then
  echo "deps: installing$missing from Debian's packages"
  if [ "$(id -u)" = 0 ]; then SUDO=""; else SUDO="sudo"; fi
  $SUDO apt-get update -q
  served=""
  for pkg in $missing; do
    if apt-cache policy "$pkg" 2>/dev/null | grep -q 'Candidate: [0-9]'; then
      served="$served $pkg"
    else
      echo "deps: Debian serves no package '$pkg' here" >&2
    fi
  done
  [ -z "$served" ] || $SUDO apt-get install -y -q $served
fi
fail=0
for cmd in magic netgen klayout ngspice iverilog vvp yosys; do
  if ! command -v "$cmd" >/dev/null 2>&1; then
    case $cmd in
      magic) how="build Magic 8.3 from its source (github.com/RTimothyEdwards/magic: ./configure && make && make install); Debian 13 has no magic package" ;;
      *) how="apt-get install the Debian package named in scripts/deps.sh" ;;
    esac
    echo "deps: $cmd is missing: $how" >&2
    fail=1
  fi
done
for cmd in openroad sta; do
  if ! command -v "$cmd" >/dev/null 2>&1; then
    case $cmd in
      openroad) how="build OpenROAD (github.com/The-OpenROAD-Project/OpenROAD, or OpenROAD-flow-scripts' build_openroad.sh) and put openroad on PATH" ;;
      sta) how="build OpenSTA (github.com/The-OpenROAD-Project/OpenSTA) and put sta on PATH" ;;
    esac
    if [ "$NEED_OPENROAD" = "--tests" ]; then
      echo "deps: $cmd is missing: $how" >&2
      fail=1
    else
      echo "deps: warning: $cmd is missing (needed by make test and make block): $how" >&2
    fi
  fi
done
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "deps: the SKY130 kit is not at $PDK_ROOT/sky130A; set PDK_ROOT" >&2
  fail=1
fi
exit $fail
