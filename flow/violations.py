import argparse
import json
import pathlib
import sys

parser = argparse.ArgumentParser(description="Print the routed controller's violation count for sar_flow.")
parser.add_argument("--logs", required=True, type=pathlib.Path)
args = parser.parse_args()

# DETAILED ROUTE METRICS
# Routing violations are the detailed router's DRC errors after its last pass plus the nets that still
# break the antenna rule. A missing file or key fails, because neither may read as zero.
metrics_file = args.logs / "5_2_route.json"
try:
    metrics = json.loads(metrics_file.read_text())
except (OSError, ValueError) as error:
    sys.exit(f"cannot read {metrics_file}: {error}")

total = 0
for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool):
        sys.exit(f"{metrics_file} has no integer {key}")
    total += value

print(f"route_violations = {total}")
