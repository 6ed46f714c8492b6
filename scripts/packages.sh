#!/usr/bin/env bash
# Installs the Debian packages that the demo, the plots and CI need and the machine image lacks
set -euo pipefail

packages=()
command -v tclsh >/dev/null || packages+=(tcl)
command -v make >/dev/null || packages+=(make)
command -v gnuplot >/dev/null || packages+=(gnuplot-nox)
if ! command -v tclsh >/dev/null || ! echo 'package require json' | tclsh >/dev/null 2>&1; then
    packages+=(tcllib)
fi
[ ${#packages[@]} -gt 0 ] || exit 0

# apt-get needs root; sudo where it is there and works without a password
if [ "$(id -u)" -ne 0 ]; then
    if command -v sudo >/dev/null && sudo -n true 2>/dev/null; then
        exec sudo -n "$0" "$@"
    fi
    echo "missing Debian packages: ${packages[*]} (install them as root)" >&2
    exit 1
fi
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq "${packages[@]}"
