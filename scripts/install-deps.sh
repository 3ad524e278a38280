#!/usr/bin/env bash
# Install the Debian packages that shift-lens builds and tests with
set -euo pipefail

packages=(build-essential cmake pkg-config ccache libeigen3-dev libtomlplusplus-dev libcli11-dev
          nlohmann-json3-dev libfmt-dev catch2 libssl-dev gnuplot-nox)

missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done

if [ ${#missing[@]} -gt 0 ]; then
    echo "install-deps: installing ${missing[*]}"
    sudo_cmd=""
    [ "$(id -u)" -eq 0 ] || sudo_cmd="sudo"
    $sudo_cmd apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $sudo_cmd apt-get install -y -qq "${missing[@]}"
else
    echo "install-deps: every package is installed"
fi

# ngspice, signoff, Yosys, OpenSTA, Magic and the kits come with the machine, not from Debian
for tool in ngspice signoff yosys sta magic; do
    command -v "$tool" >/dev/null || { echo "install-deps: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] ||
    { echo "install-deps: \$PDK_ROOT must hold sky130A and ihp-sg13g2" >&2; exit 1; }
echo "install-deps: $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9]*' | head -1), signoff, yosys, sta, magic $(magic --version 2>/dev/null | head -1) and both kits found"
