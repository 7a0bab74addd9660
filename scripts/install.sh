#!/usr/bin/env bash
# Tool and package set-up for a fresh machine
set -euo pipefail

# Install the Debian packages that the build uses
if ! command -v make >/dev/null; then
  apt-get update -qq
  apt-get install -y -qq make
fi

# Check the EDA tools of the machine image
for tool in ngspice yosys iverilog verilator g++ signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "install: $tool is missing from this machine" >&2
    exit 1
  fi
done
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ]; then
  echo "install: the ihp-sg13g2 kit is missing under PDK_ROOT" >&2
  exit 1
fi

# Install the Python packages that the scripts and tests import
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest pytest-xdist klayout
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
echo "install: tools and Python packages present"
