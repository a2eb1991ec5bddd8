#!/usr/bin/env bash
# Installs, pinned, the Python packages that the project's targets import, where they are missing.
# .ci/run calls it, and a new machine runs it once before the daily targets.
set -euo pipefail
# package==version import-name; numpy comes with the machine
packages=(
  "gdstk==1.0.3 gdstk"            # draws the core; pinned so the drawn geometry does not move
  "scipy==1.17.1 scipy"           # the model
  "pytest==9.2.0 pytest"          # the model's and the scripts' tests
  "matplotlib==3.11.2 matplotlib" # the datasheet's and the seed records' plots
)
for entry in "${packages[@]}"; do
  read -r pin module <<<"$entry"
  version=${pin#*==}
  python3 -c "import $module" 2>/dev/null || python3 -m pip install --quiet --no-input "$pin"
  python3 -c "import $module; assert $module.__version__ == '$version', $module.__version__"
done
