#!/usr/bin/env bash
# python packages for the measurements and tests, and the xschem folder that
# netlisting needs where HOME is empty
set -euo pipefail
cd "$(dirname "$0")/.."
python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
mkdir -p "${HOME:-/root}/.xschem"
