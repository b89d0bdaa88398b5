#!/usr/bin/env bash
# Set up a fresh machine of the project's kind; safe to run again (a second run skips what is done).
# Needs no HOME of its own: CI runs it with an empty one.
set -euo pipefail
cd "$(dirname "$0")/.."
VENV=.venv
REQ=scripts/requirements.txt

# Every program and shared library the project uses is in one of these lists (tests/test_setup.py
# checks it). command:Debian 13 package, installed only when the command is missing (the image's
# builds in /usr/local/bin are newer than Debian's). xschem netlists through awk.
APT_TOOLS="ngspice:ngspice klayout:klayout xschem:xschem iverilog:iverilog vvp:iverilog awk:mawk make:make git:git bash:bash"
# library:Debian 13 package for the shared libraries the code loads (ctypes find_library's name),
# installed only when ldconfig knows none
APT_LIBS="ngspice:libngspice0"
# Come with the machine image, never installed: Debian 13 has no magic nor openroad, and its opensta
# is a 2019 snapshot. Debian's xschem 3.4.4 (no lvs_format: the kit's LVS netlist comes out as X calls)
# and iverilog 12 (warns on lib/forge_slices.v's specify blocks under -Wall) are too old: installed
# when missing, they fail the version check below with one line each.
IMAGE_TOOLS="openroad sta magic"
MIN_XSCHEM=3.4.7
MIN_IVERILOG=13.0
KIT="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"
TOOLS_PY="${PYTHON_EXE:-/opt/eda/bin/python3}"
PLATFORM="${FLOW_HOME:-/opt/orfs/flow}/platforms/ihp-sg13g2"     # forge/tech.py PLATFORM

# 1. Debian packages for missing commands and libraries.
has_lib() { [[ $(/sbin/ldconfig -p) == *"lib$1.so"* ]]; }     # where ctypes.util.find_library looks
missing=()
for pair in $APT_TOOLS; do
  command -v "${pair%%:*}" >/dev/null 2>&1 || missing+=("${pair##*:}")
done
for pair in $APT_LIBS; do
  has_lib "${pair%%:*}" || missing+=("${pair##*:}")
done
if ((${#missing[@]})); then
  read -r -a pkgs <<<"$(printf '%s\n' "${missing[@]}" | sort -u | tr '\n' ' ')"
  if [ "$(id -u)" -ne 0 ]; then
    echo "setup: missing Debian packages: ${pkgs[*]} (run as root: apt-get install ${pkgs[*]})"
    exit 1
  fi
  echo "setup: apt-get install ${pkgs[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${pkgs[@]}"
fi

# 2. What the image brings: one line per thing absent, then a non-zero exit.
absent=()
for pair in $APT_TOOLS; do
  command -v "${pair%%:*}" >/dev/null 2>&1 || absent+=("${pair%%:*} not on PATH after apt-get install ${pair##*:}")
done
for pair in $APT_LIBS; do
  has_lib "${pair%%:*}" || absent+=("no lib${pair%%:*}.so known to ldconfig after apt-get install ${pair##*:}")
done
for tool in $IMAGE_TOOLS; do
  command -v "$tool" >/dev/null 2>&1 || absent+=("$tool not on PATH (comes with the machine image)")
done
at_least() { [ "$(printf '%s\n%s\n' "$1" "$2" | sort -V | head -1)" = "$2" ]; }    # at_least HAVE NEED
if command -v xschem >/dev/null 2>&1; then
  # a HOME of its own: xschem makes ~/.xschem
  v=$(xhome=$(mktemp -d); HOME=$xhome xschem --version 2>/dev/null | sed -n 's/.*XSCHEM V\([0-9.]*\).*/\1/p' || true; rm -rf "$xhome")
  at_least "${v:-0}" $MIN_XSCHEM || absent+=("xschem ${v:-of unknown version} is older than $MIN_XSCHEM (3.4.4 has no lvs_format)")
fi
if command -v iverilog >/dev/null 2>&1; then
  v=$(iverilog -V 2>/dev/null | sed -n '1s/.*version \([0-9.]*\).*/\1/p' || true)
  at_least "${v:-0}" $MIN_IVERILOG || absent+=("iverilog ${v:-of unknown version} is older than $MIN_IVERILOG")
fi
[ -d "$KIT" ] || absent+=("no ihp-sg13g2 kit at $KIT (PDK_ROOT)")
for f in libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py libs.tech/ngspice/.spiceinit \
         libs.tech/xschem/xschemrc libs.tech/magic/ihp-sg13g2.magicrc; do
  [ ! -d "$KIT" ] || [ -f "$KIT/$f" ] || absent+=("the kit has no $f ($KIT)")
done
"$TOOLS_PY" -c 'import klayout.db' >/dev/null 2>&1 \
  || absent+=("$TOOLS_PY (PYTHON_EXE, runs the kit's run_drc.py/run_lvs.py) cannot import klayout.db")
[ -d "$PLATFORM" ] || absent+=("no OpenROAD-flow-scripts platform at $PLATFORM")

# ihp-gdsfactory 2.0.1 and klayout-pex need Python 3.12, which Debian 13 does not package: pyenv's,
# looked up under /root too, as HOME may be empty; pyenv shims answer for versions not selected, so
# the interpreter itself is asked.
cands=()
for root in "${PYENV_ROOT:-}" "${HOME:-}/.pyenv" /root/.pyenv; do
  [ -n "$root" ] && [ -d "$root/versions" ] && cands+=("$root"/versions/3.12*/bin/python)
done
cands+=("$(command -v python3.12 || true)" /usr/local/bin/python3.12 /usr/bin/python3.12)
PY312=""
for cand in "${cands[@]}"; do
  [ -n "$cand" ] && [ -x "$cand" ] && "$cand" -c 'import sys; assert sys.version_info[:2] == (3, 12)' 2>/dev/null \
    && { PY312=$cand; break; }
done
[ -n "$PY312" ] || absent+=("Python 3.12 not found (pyenv under PYENV_ROOT, \$HOME or /root, or python3.12 on PATH)")

if ((${#absent[@]})); then
  printf 'setup: %s\n' "${absent[@]}"
  exit 1
fi

# 3. Python 3.12 venv.
stamp="$VENV/.forge-setup-$(sha1sum <"$REQ" | cut -c1-12)"
if [ -f "$stamp" ]; then
  echo "setup: venv up to date ($stamp)"
  exit 0
fi
[ -x "$VENV/bin/python" ] || "$PY312" -m venv "$VENV"
"$VENV/bin/python" -m pip install -q --disable-pip-version-check uv
UV="$VENV/bin/uv pip install -q --python $VENV/bin/python"
$UV -r "$REQ"
$UV --no-deps ihp-gdsfactory==2.0.1     # its gdsfactoryplus dependency is not needed here
$UV klayout-pex
rm -f "$VENV"/.forge-setup-*
touch "$stamp"
echo "setup: done"
